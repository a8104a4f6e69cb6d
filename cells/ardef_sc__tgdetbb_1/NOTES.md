# ardef_sc__tgdetbb_1 — transmission-gate dual-edge D flip-flop, active-low set and reset

Function: Q takes D at both CLK edges. SET_B and RESET_B are asynchronous and active low and
override the clock in both latches; when both are low, SET_B wins (Q = 1). Liberty, Verilog
model and schematic agree on this.

Pins (kit order): CLK D RESET_B SET_B VGND VNB VPB VPWR Q. No Q_N.
Size: 8.28 x 5.44 um (18 x 1 sites of `ardef_sc_dbl`, 0.46 x 5.44), 45.04 um2.
Rails: VGND centred on y = 0 and y = 5.44 (not joined inside the cell: the block's followpins
join them), VPWR on y = 2.72, nwell 1.305 .. 4.135 around the middle rail. No taps.

## Circuit (42 transistors; cells/ardef_sc__tgdetbb_1/ardef_sc__tgdetbb_1.spice)
- Clock buffers CKN = !CLK, CKP = !CKN; R = !RESET_B; DN = !D.
- Latch L (transparent while CLK = 0): input transmission gate DN -> AL; storage gate
  BL = !((R | AL) & SET_B) (OAI21, so SET_B and RESET_B force BL whatever the clock);
  clocked-inverter feedback AL = !BL while CLK = 1; clocked-inverter mux leg Y = !BL while CLK = 1.
- Latch H: the same with the clock phases swapped (transparent while CLK = 1, drives Y while CLK = 0).
- Output driver Q = !Y (n 0.65 / p 0.90 um). Other devices n 0.42 / p 0.42 um; pmos are hvt.

**Slave latch for the planted-fault check: latch L** (it holds Q while CLK is high). The
fault switch (`ARDEF_VARIANT=fault`, `make fault`) cuts its feedback node AL: the jog that joins
the n and p outputs of the feedback clocked inverter is split, so the n side of the feedback (its pull-down) no
longer reaches AL. AL then holds a stored 0 (D = 1 captured at the rising edge) only dynamically
while CLK is high: a retention fault that the self-checking deck's slow step exposes.

## Layout (cells/ardef_sc__tgdetbb_1/ardef_sc__tgdetbb_1.tcl)
Bottom row: clock buffers, OAI21 of latch L, latch L's feedback and mux stack, latch H's input
transmission gate, output driver. Top row (mirrored): reset inverter, OAI21 of latch H, latch
H's stack, latch L's input transmission gate, data inverter. Each row's clocked columns share one
pattern (n gate on one clock, p gate on the other), so each row's channel carries the two clocks
on straight met1 tracks; the input gates sit in the opposite row for that reason. SET_B and R
cross between the rows in poly (the two OAI21s are stacked); AL, AH, DN, Y, CKN and CKP cross in
met2. Internal met1 and met2 are obstructions in the LEF; pins are on li1.
