* ardef_sc__tgdetbb_1 -- transmission-gate dual-edge D flip-flop, active-low set and reset.
* Hand-written schematic: the LVS reference. Not extracted from layout.
*
* Latch L (transparent while CLK=0) holds the value captured at the rising edge and
* drives Q while CLK=1: it is the SLAVE latch of the planted-fault check (its feedback
* node AL is the one cut by the fault switch). Latch H (transparent while CLK=1)
* drives Q while CLK=0. Output mux on CLK. SET_B wins when SET_B and RESET_B are both low.
*
* Nets: CKN=!CLK  CKP=CLK(buffered)  R=!RESET_B  DN=!D
*       AL/AH latch input node, BL/BH = OAI21(R|A, SET_B) (Q-valued, forced by set/reset),
*       CL/CH = !B (feedback and mux source), Y = mux output (Q_N-valued), Q = !Y
.subckt ardef_sc__tgdetbb_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q
* clock buffers
XCKN_N CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKN_P CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XCKP_N CKP CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKP_P CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* reset and data inverters
XR_N R RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR_P R RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XDN_N DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDN_P DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* latch L: input TG on while CLK=0
XTIL_N DN CKN AL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTIL_P DN CKP AL VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* latch L: BL = !((R|AL) & SET_B)
XOL_NS BL SET_B XL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOL_NR XL R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOL_NA XL AL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOL_PS BL SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XOL_PR YL R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XOL_PA BL AL YL VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* latch L: CL = !BL, feedback TG on while CLK=1
XIL_N CL BL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIL_P CL BL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XTFL_N AL CKP CL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTFL_P AL CKN CL VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* latch H: input TG on while CLK=1
XTIH_N DN CKP AH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTIH_P DN CKN AH VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* latch H: BH = !((R|AH) & SET_B)
XOH_NS BH SET_B XH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOH_NR XH R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOH_NA XH AH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XOH_PS BH SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XOH_PR YH R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XOH_PA BH AH YH VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* latch H: CH = !BH, feedback TG on while CLK=0
XIH_N CH BH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIH_P CH BH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XTFH_N AH CKN CH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTFH_P AH CKP CH VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output mux: CL while CLK=1, CH while CLK=0
XML_N Y CKP CL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XML_P Y CKN CL VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMH_N Y CKN CH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH_P Y CKP CH VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output driver
XQ_N Q Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQ_P Q Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
