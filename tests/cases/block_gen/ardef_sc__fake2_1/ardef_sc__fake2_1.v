// ardef_sc__fake2_1: generator case (tests/cases/block_gen/README.md). Behavioural two-bit flop:
// Q0/Q1 take D0/D1 at both CLK edges; SET_B low forces 1, RESET_B low forces 0, SET_B wins.
module ardef_sc__fake2_1 (input CLK, input D0, input D1, input RESET_B, input SET_B,
                          output reg Q0, output reg Q1);
  always @(posedge CLK or negedge CLK)
    if (SET_B === 1'b1 && RESET_B === 1'b1) {Q1, Q0} <= {D1, D0};
  always @(SET_B or RESET_B)
    if (!SET_B) {Q1, Q0} <= 2'b11;
    else if (!RESET_B) {Q1, Q0} <= 2'b00;
endmodule
