// ardef_sc__fake_1: generator case (tests/cases/block_gen/README.md). Behavioural one-bit flop:
// Q takes D at both CLK edges; SET_B low forces 1, RESET_B low forces 0, SET_B wins.
module ardef_sc__fake_1 (input CLK, input D, input RESET_B, input SET_B, output reg Q);
  always @(posedge CLK or negedge CLK)
    if (SET_B === 1'b1 && RESET_B === 1'b1) Q <= D;
  always @(SET_B or RESET_B)
    if (!SET_B) Q <= 1'b1;
    else if (!RESET_B) Q <= 1'b0;
endmodule
