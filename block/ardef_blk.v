// ARDEF block: 4-bit dual-edge loadable counter built on ardef_sc__tgdetbb_1.
// The register takes its next value on BOTH edges of clk:
//   load=1 -> d, else en=1 -> q+1, else q.  rst_n / set_n are asynchronous, active low
//   (set wins when both are low, as in the cell). Next-state logic maps onto kit cells.
module ardef_blk (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       set_n,
    input  wire       en,
    input  wire       load,
    input  wire [3:0] d,
    output wire [3:0] q
);
  wire [3:0] nxt = load ? d : (en ? q + 4'd1 : q);

  ardef_sc__tgdetbb_1 u_ff0 (.CLK(clk), .D(nxt[0]), .RESET_B(rst_n), .SET_B(set_n), .Q(q[0]));
  ardef_sc__tgdetbb_1 u_ff1 (.CLK(clk), .D(nxt[1]), .RESET_B(rst_n), .SET_B(set_n), .Q(q[1]));
  ardef_sc__tgdetbb_1 u_ff2 (.CLK(clk), .D(nxt[2]), .RESET_B(rst_n), .SET_B(set_n), .Q(q[2]));
  ardef_sc__tgdetbb_1 u_ff3 (.CLK(clk), .D(nxt[3]), .RESET_B(rst_n), .SET_B(set_n), .Q(q[3]));
endmodule
