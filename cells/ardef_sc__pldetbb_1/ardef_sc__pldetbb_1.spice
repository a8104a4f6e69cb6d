* ardef_sc__pldetbb_1 -- pulsed-latch dual-edge D flip-flop, active-low set and reset.
* Reference schematic, written directly: the LVS reference. Not extracted from layout. 40 transistors.
*
* One level-sensitive latch, opened by a short pulse P made inside the cell at EVERY CLK edge.
* Pulse generator: CB = !CLK, a chain of three inverters C2 = !CB, C3 = !C2, C4 = !C3, and
*   PX = !((CLK & C3) | (CB & C4))   (AOI22)
* so PX is low from a CLK edge until the chain has passed it on: at a rising edge while CLK and
* C3 are both 1, at a falling edge while CB and C4 are both 1 (three inverter delays each).
* P = !PX is the latch's clock node (active high); PB = !P its complement, made from P.
* Latch: input transmission gate DN -> A (n on P, p on PB); storage gate
*   B = !((R | A) & SET_B)   (OAI21: SET_B and RESET_B force B whatever the pulse)
* clocked-inverter (C2MOS) feedback A = !B while the pulse is off (n on PB, p on P); output
* Y = !B, Q = !Y. A is the latch's feedback node, cut by the layout's fault switch.
* SET_B wins when SET_B and RESET_B are both low (Q = 1).
* Nets: R = !RESET_B, DN = !D, XA*/YA series nodes of the AOI22, XO/YO of the OAI21,
*       XF/YF of the feedback.
.subckt ardef_sc__pldetbb_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q
* ---- pulse generator ----
XCB_N CB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCB_P CB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC2_N C2 CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2_P C2 CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC3_N C3 C2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3_P C3 C2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC4_N C4 C3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC4_P C4 C3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* AOI22 PX = !((CLK & C3) | (CB & C4))
XA_NK PX CLK XA1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XA_N3 XA1 C3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XA_NB PX CB XA2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XA_N4 XA2 C4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XA_PK YA CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XA_P3 YA C3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XA_PB PX CB YA VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XA_P4 PX C4 YA VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* P = !PX (the latch's clock node), PB = !P
XP_N P PX VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP_P P PX VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPB_N PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB_P PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* ---- reset and data inverters ----
XR_N R RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR_P R RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XDN_N DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDN_P DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* ---- latch ----
* input transmission gate
XT_N DN P A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT_P DN PB A VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* storage gate B = !((R | A) & SET_B)
XO_NS B SET_B XO VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XO_NR XO R VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XO_NA XO A VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XO_PS B SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XO_PR YO R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XO_PA B A YO VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* feedback clocked inverter A = !B while the pulse is off
XF_NC A PB XF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF_NB XF B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF_PC A P YF VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XF_PB YF B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output: Y = !B, Q = !Y
XY_N Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XY_P Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XQ_N Q Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XQ_P Q Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
