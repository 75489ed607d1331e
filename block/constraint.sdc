current_design flop_chain

# 5 ns: the longest path, kh_lp CLK to Q (0.45 ns at tt) through two XOR gates into a setup
# of 0.2 ns, is under 1.5 ns, so the period leaves the clock tree and the routing wide margin
set clk_period 5.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr $clk_period * $clk_io_pct] -clock clk [get_ports rst_n]
set_output_delay [expr $clk_period * $clk_io_pct] -clock clk [get_ports q]
