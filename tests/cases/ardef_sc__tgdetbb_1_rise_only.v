// DELIBERATELY WRONG model of ardef_sc__tgdetbb_1 (test case for tests/test_03_vcompare.py):
// an ordinary rising-edge master-slave flip-flop with the same set/reset rules (SET_B wins).
// The Verilog-vs-ngspice compare must FAIL on it (the falling edges are missing).
`timescale 1ns / 1ps
`default_nettype none
module ardef_sc__tgdetbb_1 (Q, D, CLK, SET_B, RESET_B);
    output wire Q;
    input  wire D, CLK, SET_B, RESET_B;
    reg m, s;
    // master: transparent while CLK low; set wins over reset
    always @* if (!SET_B) m = 1'b1; else if (!RESET_B) m = 1'b0; else if (!CLK) m = D;
    // slave: copies the master while CLK high
    always @* if (!SET_B) s = 1'b1; else if (!RESET_B) s = 1'b0; else if (CLK) s = m;
    assign Q = s;
endmodule
`default_nettype wire
