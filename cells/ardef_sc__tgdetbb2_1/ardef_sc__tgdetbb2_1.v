/*
 * ardef_sc__tgdetbb2_1: two-bit dual-edge D flip-flop with shared CLK, active-low asynchronous
 * set and reset shared by both bits. Functional model, written directly (not generated). Each Qn takes
 * Dn at BOTH edges of CLK; SET_B low forces Q0=Q1=1, RESET_B low forces Q0=Q1=0, SET_B wins when
 * both are low.
 *
 * The model mirrors the schematic: per bit, latch Ln (transparent while CLK=0) drives Qn while
 * CLK=1, latch Hn (transparent while CLK=1) drives Qn while CLK=0; set and reset force all four
 * latches. Timing (path delays, timing checks) comes from the GENERATED file
 * ardef_sc__tgdetbb2_1.specify.vh (benches/verilog/gen_specify.py, from the Liberty);
 * define FUNCTIONAL to leave it out. Pass -I cells/ardef_sc__tgdetbb2_1 to the simulator.
 * Power pins exist under `ifdef USE_POWER_PINS, as in the kit; Qn is X unless VPWR=1, VGND=0.
 */
`ifndef ARDEF_SC__TGDETBB2_1_V
`define ARDEF_SC__TGDETBB2_1_V
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ardef_sc__tgdetbb2_1 (
    Q0     ,
    Q1     ,
    D0     ,
    D1     ,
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
    output Q0     ;
    output Q1     ;
    input  D0     ;
    input  D1     ;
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

    reg  lat_l0, lat_l1;  // latches Ln: follow Dn while CLK=0, holds the value taken at the rising edge
    reg  lat_h0, lat_h1;  // latches Hn: follow Dn while CLK=1, holds the value taken at the falling edge
    reg  notifier ;  // toggled by the shared timing checks (CLK width, set/reset recovery/removal)
    reg  notifier0;  // toggled by the setup/hold checks of D0
    reg  notifier1;  // toggled by the setup/hold checks of D1
    wire awake    ;  // supplies good
    wire cond_sr  ;  // neither set nor reset asserted: clock/data checks apply
    wire cond_s   ;  // set not asserted: reset recovery/removal applies
    wire cond_r   ;  // reset not asserted: set recovery/removal applies

    assign awake   = (VPWR === 1'b1) && (VGND === 1'b0);
    assign cond_sr = awake && (SET_B === 1'b1) && (RESET_B === 1'b1);
    assign cond_s  = awake && (SET_B === 1'b1);
    assign cond_r  = awake && (RESET_B === 1'b1);

    // bit 0, latch L0: set wins, then reset, then transparent while CLK is low
    always @* begin
        if (SET_B === 1'b0)        lat_l0 = 1'b1;
        else if (SET_B !== 1'b1)   lat_l0 = 1'bx;
        else if (RESET_B === 1'b0) lat_l0 = 1'b0;
        else if (RESET_B !== 1'b1) lat_l0 = (lat_l0 === 1'b0) ? 1'b0 : 1'bx;
        else if (CLK === 1'b0)     lat_l0 = D0 ? 1'b1 : 1'b0;  // Z or X on D0 stores X
        else if (CLK !== 1'b1 && lat_l0 !== D0) lat_l0 = 1'bx;
    end

    // bit 0, latch H0: set wins, then reset, then transparent while CLK is high
    always @* begin
        if (SET_B === 1'b0)        lat_h0 = 1'b1;
        else if (SET_B !== 1'b1)   lat_h0 = 1'bx;
        else if (RESET_B === 1'b0) lat_h0 = 1'b0;
        else if (RESET_B !== 1'b1) lat_h0 = (lat_h0 === 1'b0) ? 1'b0 : 1'bx;
        else if (CLK === 1'b1)     lat_h0 = D0 ? 1'b1 : 1'b0;
        else if (CLK !== 1'b0 && lat_h0 !== D0) lat_h0 = 1'bx;
    end

    // bit 1, latch L1: set wins, then reset, then transparent while CLK is low
    always @* begin
        if (SET_B === 1'b0)        lat_l1 = 1'b1;
        else if (SET_B !== 1'b1)   lat_l1 = 1'bx;
        else if (RESET_B === 1'b0) lat_l1 = 1'b0;
        else if (RESET_B !== 1'b1) lat_l1 = (lat_l1 === 1'b0) ? 1'b0 : 1'bx;
        else if (CLK === 1'b0)     lat_l1 = D1 ? 1'b1 : 1'b0;  // Z or X on D1 stores X
        else if (CLK !== 1'b1 && lat_l1 !== D1) lat_l1 = 1'bx;
    end

    // bit 1, latch H1: set wins, then reset, then transparent while CLK is high
    always @* begin
        if (SET_B === 1'b0)        lat_h1 = 1'b1;
        else if (SET_B !== 1'b1)   lat_h1 = 1'bx;
        else if (RESET_B === 1'b0) lat_h1 = 1'b0;
        else if (RESET_B !== 1'b1) lat_h1 = (lat_h1 === 1'b0) ? 1'b0 : 1'bx;
        else if (CLK === 1'b1)     lat_h1 = D1 ? 1'b1 : 1'b0;
        else if (CLK !== 1'b0 && lat_h1 !== D1) lat_h1 = 1'bx;
    end

    // a timing violation makes the stored state unknown, as the kit's UDPs do: a shared check
    // both bits, a data check its own bit
    always @(notifier) begin
        lat_l0 = 1'bx;
        lat_h0 = 1'bx;
        lat_l1 = 1'bx;
        lat_h1 = 1'bx;
    end
    always @(notifier0) begin
        lat_l0 = 1'bx;
        lat_h0 = 1'bx;
    end
    always @(notifier1) begin
        lat_l1 = 1'bx;
        lat_h1 = 1'bx;
    end

    // output muxes: latch Ln while CLK is high, latch Hn while CLK is low
    assign Q0 = !awake ? 1'bx : (CLK ? lat_l0 : lat_h0);
    assign Q1 = !awake ? 1'bx : (CLK ? lat_l1 : lat_h1);

`ifndef FUNCTIONAL
    specify
`include "ardef_sc__tgdetbb2_1.specify.vh"
    endspecify
`endif
endmodule
`endcelldefine

`default_nettype wire
`endif // ARDEF_SC__TGDETBB2_1_V
