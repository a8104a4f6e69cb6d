# ardef_sc__tgdetbb_1 — transmission-gate dual-edge D flip-flop, active-low set and reset

Function: Q takes D at both CLK edges. SET_B and RESET_B are asynchronous and active low and
override the clock in both latches; when both are low, SET_B wins (Q = 1). Liberty, Verilog
model and schematic agree on this.

Pins (kit order): CLK D RESET_B SET_B VGND VNB VPB VPWR Q. No Q_N.
Size: 7.36 x 5.44 um (16 x 1 sites of `ardef_sc_dbl`, 0.46 x 5.44), 40.04 um2.
Rails: VGND centred on y = 0 and y = 5.44 (not joined inside the cell: the block's followpins
join them), VPWR on y = 2.72, nwell 1.305 .. 4.135 around the middle rail. No taps.
Nothing of the cell is on met2 within 0.325 um of a rail, nor on met3 at all: the platform
grid's via stacks may land anywhere along every rail (`make pdn-zones`).

## Circuit (42 transistors; cells/ardef_sc__tgdetbb_1/ardef_sc__tgdetbb_1.spice)
- Clocks CKN = !CLK (n 0.42 / p 0.84), CKP = !CKN (n 0.60 / p 0.84); R = !RESET_B; DN = !D
  (n 0.42 / p 0.84).
- Latch L (transparent while CLK = 0): input transmission gate DN -> AL (n on CKN, p on CKP);
  storage gate BL = !((R | AL) & SET_B) (OAI21, so SET_B and RESET_B force BL whatever the clock);
  clocked-inverter feedback AL = !BL while CLK = 1 (n on CKP, p on CKN); clocked-inverter mux leg
  Y = !BL while CLK = 1 (same clocks).
- Latch H (transparent while CLK = 1): input gate n on CLK, p on CKN; feedback and mux leg n on
  CKN, p on CLK. CLK itself drives the devices that must switch first at latch H's edge (input gate
  closes, feedback and leg open at once on the falling edge); latch L's input gate closes on CKP,
  two inverters after CLK, which keeps the rising-edge setup short. Hold stays negative at both
  edges because each input gate's strong device closes first.
- Output driver Q = !Y (n 0.60 / p 0.84). Latch devices n 0.42 / p 0.50, OAI21 n 0.62 / p 0.82;
  pmos are hvt.

**Slave latch for the planted-fault check: latch L** (it holds Q while CLK is high). The
fault switch (`ARDEF_VARIANT=fault`, `make fault`) cuts its storage node AL from the n side of
its feedback clocked inverter: the li block that joins AL's n and p stripes between the input gate
and the feedback is split, so the feedback's pull-down no longer reaches AL. AL then holds a
stored 0 (D = 1 captured at the rising edge) only dynamically while CLK is high: a retention
fault that the self-checking deck's slow step exposes.

## Layout (cells/ardef_sc__tgdetbb_1/ardef_sc__tgdetbb_1.tcl)
Columns c0 .. c8 (one bit) are drawn by the shared procs of layout/tgbit.tcl, which ardef_sc__tgdetbb2_1
uses for each of its bits. One latch a row, so no latch net crosses the middle rail on metal:
- Bottom row: D inverter's nmos (column c0), latch H (input gate c1, gap, feedback c2 c3, mux leg
  c4 c5), OAI21 H (c6 SET_B, c7 R, c8 AH), CKN and R inverters (c9, c10).
- Top row (mirrored): D inverter's pmos (c0), latch L (c1 .. c5), OAI21 L, CKP and output
  inverters.
Nets that cross the middle rail do so in poly (D on c0, SET_B on c6, R on c7, CKN in the gap
between c8 and c9) or in li1 through a cut in the li rail (DN and Y, each on the S/D stripes that
face the rail in both rows); the met1 rail stays whole. Inside a row: the clocks on met1 tracks
(T1 the n gates, T2 the p gates; the input gate's pads change tracks in the gap beside it, one
way on met1 and the other on met2), B on the MID track, A from its li block to the OAI21 on met2,
R (bottom) and Y (top) to their pads on met2, all between 0.39 and 2.36 um from the row's bottom
rail. Internal met1 and met2 are obstructions in the LEF; pins are on li1 (CLK also on its met1).

## Figures next to the targets of issue 5 (R+C extraction, same bench as dfbbp_1)
reports/figures.md holds the figures, char/targets.tsv the targets; the rows `target ...` of
reports/unmet.tsv are the targets this cell still misses, with their measured values (`make figures`
writes them). Known causes: the area (16 sites, not 15) pays for the storage-node gap beside each
input gate (where the clock tracks change over), the break for the CKN poly crossing and the D
inverter split over both rows; at ss the falling edge is the slower one because latch H's mux-leg
pmos opens on CLK while latch L's leg nmos (on CKP, two inverters later) still conducts.
