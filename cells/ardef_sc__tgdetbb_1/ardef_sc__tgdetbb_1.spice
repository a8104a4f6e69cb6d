* ardef_sc__tgdetbb_1 -- transmission-gate dual-edge D flip-flop, active-low set and reset.
* Reference schematic, written directly: the LVS reference. Not extracted from layout. 42 transistors.
*
* Two latches, each: input transmission gate, OAI21 storage gate forced by SET_B/RESET_B,
* clocked-inverter (C2MOS) feedback, clocked-inverter output-mux leg. The two mux legs
* share the output node Y (Q_N-valued); Q = !Y.
*   Latch L: transparent while CLK=0, holds the value taken at the rising edge and drives
*            Y while CLK=1. It is the SLAVE latch of the planted-fault check: its feedback
*            node AL (where the feedback clocked inverter drives the storage node) is cut
*            by the layout's fault switch.
*   Latch H: transparent while CLK=1, drives Y while CLK=0.
* Clocks: CKN=!CLK, CKP=!CKN. Latch H takes CLK itself on the devices that must switch first
* at its edges (input gate n, feedback and mux-leg p) and CKN on the others; latch L takes
* CKN and CKP (its input gate closes on CKP, after CKN).
* SET_B wins when SET_B and RESET_B are both low (Q=1).
* Nets: R=!RESET_B  DN=!D
*       A* storage node (= !D while transparent), B* = !((R|A*)&SET_B) (Q-valued),
*       X*/Y* series nodes of the stacks.
.subckt ardef_sc__tgdetbb_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q
* clock buffers
XCKN_N CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKN_P CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XCKP_N CKP CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XCKP_P CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* reset and data inverters
XR_N R RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR_P R RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XDN_N DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDN_P DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* ---- latch L (transparent while CLK=0) ----
* input transmission gate
XTIL_N DN CKN AL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTIL_P DN CKP AL VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* storage gate BL = !((R|AL) & SET_B)
XOL_NS BL SET_B XL VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOL_NR XL R VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOL_NA XL AL VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOL_PS BL SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOL_PR YL R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOL_PA BL AL YL VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
* feedback clocked inverter AL = !BL while CLK=1
XFL_NC AL CKP XFL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFL_NB XFL BL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFL_PC AL CKN YFL VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XFL_PB YFL BL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* mux leg Y = !BL while CLK=1
XML_NC Y CKP XML VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XML_NB XML BL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XML_PC Y CKN YML VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XML_PB YML BL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* ---- latch H (transparent while CLK=1) ----
XTIH_N DN CLK AH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTIH_P DN CKN AH VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XOH_NS BH SET_B XH VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOH_NR XH R VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOH_NA XH AH VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOH_PS BH SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOH_PR YH R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOH_PA BH AH YH VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XFH_NC AH CKN XFH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFH_NB XFH BH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFH_PC AH CLK YFH VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XFH_PB YFH BH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMH_NC Y CKN XMH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH_NB XMH BH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH_PC Y CLK YMH VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMH_PB YMH BH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* output driver
XQ_N Q Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XQ_P Q Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
