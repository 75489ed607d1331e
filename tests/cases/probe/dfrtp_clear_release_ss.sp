* dfrtp functional probe at ss: RESET_B is released once with CLK low and once with CLK high, and Q must stay low until the next rising edge
* run on build/extracted/kh_lp__dfrtp_tg_1.spice from signoff extract, run from the project root with ngspice -b; a probe, not a gate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/extracted/kh_lp__dfrtp_tg_1.spice
.option gmin=1e-15
.temp 100
vdd vpwr 0 1.6
* CLK period 4 ns, rising at 1, 5, 9, 13, 17, 21 ns
vclk clk 0 pulse(0 1.6 1n 0.1n 0.1n 1.9n 4n)
* D high from 0.5 ns on
vd d 0 pwl(0 0 0.5n 0 0.6n 1.6)
* RESET_B low from 6.0 to 7.2 ns (CLK high from 5.1 to 7 ns, low after): release with CLK low;
* low again from 14.0 to 14.5 ns (CLK low from 15 ns? CLK is high 13.1..15 ns): release with CLK high
vr rb 0 pwl(0 1.6 6n 1.6 6.05n 0 7.2n 0 7.25n 1.6 14n 1.6 14.05n 0 14.5n 0 14.55n 1.6)
x1 clk d rb 0 0 vpwr vpwr q kh_lp__dfrtp_tg_1
cq q 0 5f
.control
set num_threads=1
tran 5p 20n
foreach t 4.9n 5.9n 6.9n 8.5n 8.9n 10.9n 14.4n 14.9n 16.9n 18.9n
  meas tran q_at find v(q) at=$t
end
.endc
.end
