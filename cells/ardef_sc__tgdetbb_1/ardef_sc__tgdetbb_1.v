/*
 * ardef_sc__tgdetbb_1: dual-edge D flip-flop, active-low asynchronous set and reset.
 * Functional model, written directly (not generated). Q takes D at BOTH edges of CLK;
 * SET_B low forces Q=1, RESET_B low forces Q=0, SET_B wins when both are low.
 *
 * The model mirrors the schematic: latch L (transparent while CLK=0) drives Q while
 * CLK=1, latch H (transparent while CLK=1) drives Q while CLK=0; set and reset force
 * both latches. Timing (path delays, timing checks) comes from the GENERATED file
 * ardef_sc__tgdetbb_1.specify.vh (benches/verilog/gen_specify.py, from the Liberty);
 * define FUNCTIONAL to leave it out. Pass -I cells/ardef_sc__tgdetbb_1 to the simulator.
 * Power pins exist under `ifdef USE_POWER_PINS, as in the kit; Q is X unless VPWR=1, VGND=0.
 */
`ifndef ARDEF_SC__TGDETBB_1_V
`define ARDEF_SC__TGDETBB_1_V
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ardef_sc__tgdetbb_1 (
    Q      ,
    D      ,
    CLK    ,
    SET_B  ,
    RESET_B
`ifdef USE_POWER_PINS
    ,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
`endif
);
    output Q      ;
    input  D      ;
    input  CLK    ;
    input  SET_B  ;
    input  RESET_B;
`ifdef USE_POWER_PINS
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;
`else
    supply1 VPWR  ;
    supply0 VGND  ;
    supply1 VPB   ;
    supply0 VNB   ;
`endif

    reg  lat_l    ;  // latch L: follows D while CLK=0, holds the value taken at the rising edge
    reg  lat_h    ;  // latch H: follows D while CLK=1, holds the value taken at the falling edge
    reg  notifier ;  // toggled by the timing checks of the specify block
    wire awake    ;  // supplies good
    wire cond_sr  ;  // neither set nor reset asserted: clock/data checks apply
    wire cond_s   ;  // set not asserted: reset recovery/removal applies
    wire cond_r   ;  // reset not asserted: set recovery/removal applies

    assign awake   = (VPWR === 1'b1) && (VGND === 1'b0);
    assign cond_sr = awake && (SET_B === 1'b1) && (RESET_B === 1'b1);
    assign cond_s  = awake && (SET_B === 1'b1);
    assign cond_r  = awake && (RESET_B === 1'b1);

    // latch L: set wins, then reset, then transparent while CLK is low
    always @* begin
        if (SET_B === 1'b0)        lat_l = 1'b1;
        else if (SET_B !== 1'b1)   lat_l = 1'bx;
        else if (RESET_B === 1'b0) lat_l = 1'b0;
        else if (RESET_B !== 1'b1) lat_l = (lat_l === 1'b0) ? 1'b0 : 1'bx;
        else if (CLK === 1'b0)     lat_l = D ? 1'b1 : 1'b0;  // Z or X on D stores X
        else if (CLK !== 1'b1 && lat_l !== D) lat_l = 1'bx;
    end

    // latch H: set wins, then reset, then transparent while CLK is high
    always @* begin
        if (SET_B === 1'b0)        lat_h = 1'b1;
        else if (SET_B !== 1'b1)   lat_h = 1'bx;
        else if (RESET_B === 1'b0) lat_h = 1'b0;
        else if (RESET_B !== 1'b1) lat_h = (lat_h === 1'b0) ? 1'b0 : 1'bx;
        else if (CLK === 1'b1)     lat_h = D ? 1'b1 : 1'b0;
        else if (CLK !== 1'b0 && lat_h !== D) lat_h = 1'bx;
    end

    // a timing violation makes the stored state unknown, as the kit's UDPs do
    always @(notifier) begin
        lat_l = 1'bx;
        lat_h = 1'bx;
    end

    // output mux: latch L while CLK is high, latch H while CLK is low
    assign Q = !awake ? 1'bx : (CLK ? lat_l : lat_h);

`ifndef FUNCTIONAL
    specify
`include "ardef_sc__tgdetbb_1.specify.vh"
    endspecify
`endif
endmodule
`endcelldefine

`default_nettype wire
`endif // ARDEF_SC__TGDETBB_1_V
