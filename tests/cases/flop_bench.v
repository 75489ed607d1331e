`timescale 1ns / 1ps
`default_nettype none

module flop_bench;
    reg clk = 1'b0;
    reg d = 1'b0;
    reg reset_b = 1'b1;
    reg set_b = 1'b1;
    wire q;
    integer checks = 0;
    integer errors = 0;

    `CELL dut (
        .CLK(clk),
        .D(d),
`ifdef RESET
        .RESET_B(reset_b),
`endif
`ifdef SET
        .SET_B(set_b),
`endif
`ifdef USE_POWER_PINS
        .VGND(1'b0),
        .VNB(1'b0),
        .VPB(1'b1),
        .VPWR(1'b1),
`endif
        .Q(q)
    );

    task check(input expected, input [8*40-1:0] step);
        begin
            #1;
            checks = checks + 1;
            if (q !== expected) begin
                errors = errors + 1;
                $display("FAIL %0s: Q = %b, expected %b", step, q, expected);
            end
        end
    endtask

    task rise;
        begin
            #5 clk = 1'b1;
        end
    endtask

    task fall;
        begin
            #5 clk = 1'b0;
        end
    endtask

    initial begin
        // clocked capture
        d = 1'b1;
        rise;
        check(1'b1, "capture 1 on the rising edge");
        d = 1'b0;
        check(1'b1, "D moves while CLK is high");
        fall;
        check(1'b1, "falling edge");
        rise;
        check(1'b0, "capture 0 on the rising edge");
        fall;
        d = 1'b1;
        check(1'b0, "D moves while CLK is low");
        rise;
        check(1'b1, "capture 1 again");
        fall;

`ifdef RESET
        // clear
        reset_b = 1'b0;
        check(1'b0, "RESET_B low with CLK low");
        rise;
        check(1'b0, "rising edge during clear");
        fall;
        check(1'b0, "falling edge during clear");
        reset_b = 1'b1;
        check(1'b0, "RESET_B released");
        rise;
        check(1'b1, "first edge after clear");
        reset_b = 1'b0;
        check(1'b0, "RESET_B low with CLK high");
        reset_b = 1'b1;
        fall;
        check(1'b0, "held low after clear with CLK high");
`endif

`ifdef SET
        // preset
        d = 1'b0;
        rise;
        check(1'b0, "capture 0 before preset");
        fall;
        set_b = 1'b0;
        check(1'b1, "SET_B low with CLK low");
        rise;
        check(1'b1, "rising edge during preset");
        fall;
        set_b = 1'b1;
        check(1'b1, "SET_B released");
        rise;
        check(1'b0, "first edge after preset");
        set_b = 1'b0;
        check(1'b1, "SET_B low with CLK high");
        set_b = 1'b1;
        fall;
        check(1'b1, "held high after preset with CLK high");
`endif

`ifdef RESET
`ifdef SET
        // clear and preset together
        reset_b = 1'b0;
        check(1'b0, "clear");
        set_b = 1'b0;
        check(1'b1, "both low gives Q high");
        rise;
        check(1'b1, "rising edge with both low");
        fall;
        set_b = 1'b1;
        check(1'b0, "SET_B released first, clear holds");
        reset_b = 1'b1;
        check(1'b0, "RESET_B released");
        set_b = 1'b0;
        check(1'b1, "preset");
        reset_b = 1'b0;
        check(1'b1, "clear added to preset");
        reset_b = 1'b1;
        check(1'b1, "RESET_B released first, preset holds");
        set_b = 1'b1;
        check(1'b1, "SET_B released");
        d = 1'b0;
        rise;
        check(1'b0, "first edge after both");
        fall;
`endif
`endif

        if (errors == 0)
            $display("PASS %0d checks", checks);
        else
            $display("FAIL %0d of %0d checks", errors, checks);
        $finish;
    end
endmodule

`default_nettype wire
