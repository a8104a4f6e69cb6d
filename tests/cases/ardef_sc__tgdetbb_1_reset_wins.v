// DELIBERATELY WRONG model of ardef_sc__tgdetbb_1 (test case for tests/test_03_vcompare.py):
// dual-edge like the real cell, but RESET_B wins when SET_B and RESET_B are both low.
// The Verilog-vs-ngspice compare must FAIL on it (the set+reset slots).
`timescale 1ns / 1ps
`default_nettype none
module ardef_sc__tgdetbb_1 (Q, D, CLK, SET_B, RESET_B);
    output wire Q;
    input  wire D, CLK, SET_B, RESET_B;
    reg l, h;
    // latch L: transparent while CLK low; reset wins (wrong)
    always @* if (!RESET_B) l = 1'b0; else if (!SET_B) l = 1'b1; else if (!CLK) l = D;
    // latch H: transparent while CLK high; reset wins (wrong)
    always @* if (!RESET_B) h = 1'b0; else if (!SET_B) h = 1'b1; else if (CLK) h = D;
    assign Q = CLK ? l : h;
endmodule
`default_nettype wire
