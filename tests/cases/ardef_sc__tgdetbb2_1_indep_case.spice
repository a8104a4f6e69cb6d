* FROZEN COPY for tests/test_03_indep.py (test input, not the cell's reference): the reference
* schematic cells/ardef_sc__tgdetbb2_1/ardef_sc__tgdetbb2_1.spice as of commit 59a2e71, with two
* additions that make the bits differ (marked "TEST ASYMMETRY" below): 40 kohm in series with D1
* (bit 1's setup later, its hold earlier) and 3 fF on Q1 (bit 1's CLK->Q, preset and clear slower).
* So a bench that mixes up the bits, or a Liberty with the bits swapped, disagrees.
* tests/cases/ardef_sc__case_indep2.lib holds numbers measured on THIS netlist; keep the two together.
* ardef_sc__tgdetbb2_1 -- two-bit shared-clock transmission-gate dual-edge D flip-flop, active-low
* set and reset shared by both bits.
* Reference schematic, written directly: the LVS reference. Not extracted from layout. 78 transistors.
*
* Each bit is the circuit of ardef_sc__tgdetbb_1 (two latches L and H with an output mux, see
* cells/ardef_sc__tgdetbb_1/ardef_sc__tgdetbb_1.spice): its own D inverter, latches L<n> and H<n>,
* mux node Y<n> and output driver Q<n>. Shared by both bits: the clock buffers CKN=!CLK and
* CKP=!CKN (upsized for twice the load) and the reset inverter R=!RESET_B; SET_B and RESET_B act
* on both bits, SET_B wins when both are low (Q0=Q1=1).
* Planted-fault node: AL1, the storage node of bit 1's slave latch L1 (holds Q1 while CLK=1).
* Nets of bit n carry the suffix n: DN<n> AL<n> BL<n> AH<n> BH<n> Y<n> and the stack nodes.
.subckt ardef_sc__tgdetbb2_1 CLK D0 D1 RESET_B SET_B VGND VNB VPB VPWR Q0 Q1
* shared clock buffers and reset inverter
XCKN_N CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XCKN_P CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XCKP_N CKP CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XCKP_P CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XR_N R RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR_P R RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* ---- bit 0: D inverter, latch L0 (transparent while CLK=0), latch H0 (while CLK=1), output ----
XDN_N0 DN0 D0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDN_P0 DN0 D0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XTIL_N0 DN0 CKN AL0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTIL_P0 DN0 CKP AL0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XOL_NS0 BL0 SET_B XL0 VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOL_NR0 XL0 R VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOL_NA0 XL0 AL0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOL_PS0 BL0 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOL_PR0 YL0 R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOL_PA0 BL0 AL0 YL0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XFL_NC0 AL0 CKP XFL0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFL_NB0 XFL0 BL0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFL_PC0 AL0 CKN YFL0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XFL_PB0 YFL0 BL0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XML_NC0 Y0 CKP XML0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XML_NB0 XML0 BL0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XML_PC0 Y0 CKN YML0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XML_PB0 YML0 BL0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XTIH_N0 DN0 CLK AH0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTIH_P0 DN0 CKN AH0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XOH_NS0 BH0 SET_B XH0 VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOH_NR0 XH0 R VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOH_NA0 XH0 AH0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOH_PS0 BH0 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOH_PR0 YH0 R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOH_PA0 BH0 AH0 YH0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XFH_NC0 AH0 CKN XFH0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFH_NB0 XFH0 BH0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFH_PC0 AH0 CLK YFH0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XFH_PB0 YFH0 BH0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMH_NC0 Y0 CKN XMH0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH_NB0 XMH0 BH0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH_PC0 Y0 CLK YMH0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMH_PB0 YMH0 BH0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XQ_N0 Q0 Y0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XQ_P0 Q0 Y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* ---- bit 1: D inverter, latch L1 (transparent while CLK=0), latch H1 (while CLK=1), output ----
XDN_N1 DN1 D1I VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDN_P1 DN1 D1I VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XTIL_N1 DN1 CKN AL1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTIL_P1 DN1 CKP AL1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XOL_NS1 BL1 SET_B XL1 VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOL_NR1 XL1 R VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOL_NA1 XL1 AL1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOL_PS1 BL1 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOL_PR1 YL1 R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOL_PA1 BL1 AL1 YL1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XFL_NC1 AL1 CKP XFL1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFL_NB1 XFL1 BL1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFL_PC1 AL1 CKN YFL1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XFL_PB1 YFL1 BL1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XML_NC1 Y1 CKP XML1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XML_NB1 XML1 BL1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XML_PC1 Y1 CKN YML1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XML_PB1 YML1 BL1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XTIH_N1 DN1 CLK AH1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTIH_P1 DN1 CKN AH1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XOH_NS1 BH1 SET_B XH1 VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOH_NR1 XH1 R VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOH_NA1 XH1 AH1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XOH_PS1 BH1 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOH_PR1 YH1 R VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XOH_PA1 BH1 AH1 YH1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XFH_NC1 AH1 CKN XFH1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFH_NB1 XFH1 BH1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFH_PC1 AH1 CLK YFH1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XFH_PB1 YFH1 BH1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMH_NC1 Y1 CKN XMH1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH_NB1 XMH1 BH1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH_PC1 Y1 CLK YMH1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMH_PB1 YMH1 BH1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XQ_N1 Q1 Y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XQ_P1 Q1 Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* TEST ASYMMETRY: series resistor on D1, load on Q1
RTEST_D1 D1 D1I 40k
CTEST_Q1 Q1 VGND 3f
.ends
