/*
 * ardef_sc__pldetbb_1: pulsed-latch dual-edge D flip-flop, active-low asynchronous set and reset.
 * Functional model, written directly (not generated). Q takes D at BOTH edges of CLK;
 * SET_B low forces Q=1, RESET_B low forces Q=0, SET_B wins when both are low.
 *
 * The model mirrors the schematic: one latch, opened by a pulse the cell makes at every CLK edge.
 * In this zero-delay model the pulse is the edge itself: every change of CLK to 0 or 1 lets the
 * latch take D; set and reset force the latch whatever the clock. Timing (path delays, timing
 * checks, the pulse width as CLK's min pulse width) comes from the GENERATED file
 * ardef_sc__pldetbb_1.specify.vh (benches/verilog/gen_specify.py, from the Liberty); define
 * FUNCTIONAL to leave it out. Pass -I cells/ardef_sc__pldetbb_1 to the simulator.
 * Power pins exist under `ifdef USE_POWER_PINS, as in the kit; Q is X unless VPWR=1, VGND=0.
 */
`ifndef ARDEF_SC__PLDETBB_1_V
`define ARDEF_SC__PLDETBB_1_V
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ardef_sc__pldetbb_1 (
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

    reg  lat      ;  // the latch: takes D at every CLK edge (the cell's pulse), forced by set/reset
    reg  notifier ;  // toggled by the timing checks of the specify block
    wire awake    ;  // supplies good
    wire cond_sr  ;  // neither set nor reset asserted: clock/data checks apply
    wire cond_s   ;  // set not asserted: reset recovery/removal applies
    wire cond_r   ;  // reset not asserted: set recovery/removal applies

    assign awake   = (VPWR === 1'b1) && (VGND === 1'b0);
    assign cond_sr = awake && (SET_B === 1'b1) && (RESET_B === 1'b1);
    assign cond_s  = awake && (SET_B === 1'b1);
    assign cond_r  = awake && (RESET_B === 1'b1);

    // set wins, then reset; an unknown set or reset makes the latch unknown unless it agrees
    always @(SET_B or RESET_B) begin
        if (SET_B === 1'b0)        lat = 1'b1;
        else if (SET_B !== 1'b1)   lat = 1'bx;
        else if (RESET_B === 1'b0) lat = 1'b0;
        else if (RESET_B !== 1'b1) lat = (lat === 1'b0) ? 1'b0 : 1'bx;
    end

    // the pulse: every CLK edge opens the latch (an unknown CLK may or may not have pulsed)
    always @(CLK) begin
        if (SET_B === 1'b1 && RESET_B === 1'b1) begin
            if (CLK === 1'b0 || CLK === 1'b1) lat = D ? 1'b1 : 1'b0;  // Z or X on D stores X
            else if (lat !== D)                 lat = 1'bx;
        end
    end

    // a timing violation makes the stored state unknown, as the kit's UDPs do
    always @(notifier) lat = 1'bx;

    assign Q = !awake ? 1'bx : lat;

`ifndef FUNCTIONAL
    specify
`include "ardef_sc__pldetbb_1.specify.vh"
    endspecify
`endif
endmodule
`endcelldefine

`default_nettype wire
`endif // ARDEF_SC__PLDETBB_1_V
