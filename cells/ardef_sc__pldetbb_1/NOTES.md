# ardef_sc__pldetbb_1 — pulsed-latch dual-edge D flip-flop, active-low set and reset

Function: Q takes D at both CLK edges. One level-sensitive latch is opened by a short pulse P that
the cell makes itself at every CLK edge. SET_B and RESET_B are asynchronous and active low and
force the latch's storage gate whatever the pulse; when both are low, SET_B wins (Q = 1).

Pins (kit order): CLK D RESET_B SET_B VGND VNB VPB VPWR Q. No Q_N. D, RESET_B and SET_B are on the
whole li pad of their poly contact; CLK on its li pad and on its met1 (the mcon landing on the pad
and the wire up to below its via1; the mcon clips the li pin, as in tgdetbb_1).
Size: 7.36 x 5.44 um (16 x 1 sites of `ardef_sc_dbl`, 0.46 x 5.44), 40.04 um2 (the 15-site target
of 39.04 um2 is not met, see the end of the layout section).
Rails: VGND centred on y = 0 and y = 5.44 (not joined inside the cell: the block's followpins
join them), VPWR on y = 2.72, nwell 1.305 .. 4.135 around the middle rail. No taps. The li and met1
rails are whole (no net crosses the middle rail in li or metal).
Nothing of the cell is on met2 within 0.325 um of a rail, nor on met3 at all: the platform
grid's via stacks may land anywhere along every rail (`make pdn-zones`).
Internal label `P` (li1, not a port) on the latch's clock node, at the input gate's nmos pad: both
extractions (`build/cells/<cell>/extract/`, `build/fault/<cell>/extract/`) name that node P; the
LEF has no pin P.

## Circuit (40 transistors; cells/ardef_sc__pldetbb_1/ardef_sc__pldetbb_1.spice)
- Pulse generator: CB = !CLK, a chain of three inverters C2 = !CB, C3 = !C2, C4 = !C3 (n 0.42 /
  p 0.84), the AOI22 PX = !((CLK & C3) | (CB & C4)) (n 0.64 / p 0.84), P = !PX (n 0.42 / p 0.84),
  PB = !P (n 0.42 / p 0.64). PX is low from a CLK edge until the chain has passed it on (at a
  rising edge while CLK and C3 are both 1, at a falling edge while CB and C4 are both 1): P is a
  pulse of three inverter delays at each edge.
- Latch: R = !RESET_B (n 0.42 / p 0.64), DN = !D (n 0.42 / p 0.84); input transmission gate
  DN -> A (n 0.42 on P, p 0.5 on PB); storage gate B = !((R | A) & SET_B) (OAI21, n 0.62 /
  p 0.84); clocked-inverter (C2MOS) feedback A = !B while the pulse is off (n 0.42 on PB, p 0.42
  on P); Y = !B (n 0.42 / p 0.64), Q = !Y (n 0.6 / p 0.84). Pmos are hvt.

**Latch's feedback node for the planted-fault check: A.** The fault switch
(`ARDEF_VARIANT=fault`, `make fault`) cuts A from the n side of the feedback clocked inverter: the
li block that joins A's n and p stripes in the gap between the input gate and the feedback keeps,
within 1.00 um of the top rail (the n stripes' level), only a 0.17 um strip on the input gate's
side, so the feedback nmos's A stripe no longer reaches A (that one device terminal moves to a
node of its own; the fault copy fails LVS and still extracts). A stored 0 on A (D = 1 captured) is then held only dynamically while the
pulse is off: a retention fault.

## Layout (cells/ardef_sc__pldetbb_1/ardef_sc__pldetbb_1.tcl)
Columns at 0.46 um in shared diffusion, 0.515 um where the two devices' widths differ (poly.4 of
the narrow gate against the wider diffusion), breaks of about 1.0 um between diffusion groups.
- Bottom row (the pulse generator): CB and C2 inverters (columns cb, c2, sharing VGND/VPWR), the
  break where PB's poly comes down, the PB and P inverters (pb, p), the C3 and C4 inverters (c3,
  c4), the AOI22 (a4 ab ak a3: gates C4, CB, CLK, C3; n VGND XA2 PX XA1 VGND, p YA PX YA VPWR YA).
- Top row (mirrored; the latch): D inverter (d), input gate (tg), the storage-node gap, feedback
  clock and data gates (fc, fb), Y inverter (y), OAI21 (s a r: SET_B, A, R), R and Q inverters
  (rb q).
Crossings of the middle rail, both in poly:
- P: the PB inverter's gate (column pb, bottom) runs on through the rail as the feedback's pmos
  gate (column fc, top), whose HI pad takes P to met1 and the input gate's nmos pad (label P).
- PB: from its pad in the bottom channel (merged in li with the PB inverter's output jog) up
  through the break of the bottom row, the rail and the storage-node gap of the top row (under
  A's li block), branching in the top channel to the input gate's pmos and the feedback's nmos.
  So the input gate and the feedback need no clock twist in metal.
Inside a row: each output's n and p stripes are joined by a vertical li jog at its group's end
(DN by a jog inside its pair); C4 (bottom) and R (top) run in li from their jog onto the next
gate's pad. Bottom-row met1: CB from its stripe to the C2 inverter's pad (n-stripe level 0.495),
P from its jog to the PB inverter's pad (0.495), C3 from its jog to the C4 inverter's and the
AOI's C3 pads (0.495), PX from the P inverter's pad to the AOI's p stripe (1.80) and n stripe
(0.85, riser at x = 4.80), YA along the AOI's p stripes (2.225). Bottom-row met2 (y 0.76 .. 2.05):
CLK, C2 and CB from the left group to their pads (mcon and via1 stacked on each pad). Top-row
met1: P (HI pad to LO pad), B from the OAI's n (0.55) and p (2.19) stripes to the feedback/Y pad,
Y from its jog to the output inverter's pad (1.80), the OAI's XO stripes (0.55). Top-row met2: A
from its li block to the OAI's A pad (2.20 from the top rail). Internal met1 and met2 are
obstructions in the LEF.
Contacts: where the feedback's 0.42 um pmos (fb) and the Y inverter's 0.64 um pmos (y) share their
VPWR stripe at 0.515 um, the two gencell contacts merge into an L-shaped region, for which Magic
writes no licon cut into the GDS (its `squares-grid` output); the .mag extraction still joined the
stripe to VPWR, the GDS (and the block's LVS) did not. The stripe keeps one rectangular contact, the
wider device's column (`cell::sd_contact`, layout/dblcell.tcl), and every extraction now reads the
GDS. The cell's other merged contacts are L-shaped too but get their cuts (one or two each).
Width: 16 sites. Each row carries four diffusion groups of 10 columns, and the bottom row's left
pair must leave room for PB's poly and pad under the top row's gap, where the input gate's pad,
the storage node and the feedback fix the crossing's x; with li jogs on both outputs of that pair,
0.515 um pitches between devices of different widths and the AOI's four pads (li long in x in its
short channel), neither row fits in 15 sites (6.90 um) with contacted gencell devices.

## Pulse margin (benches/pulse, `make pulse`)
The cell's risk is its pulse. `make pulse` measures, on the R+C extraction at the CI corners, the width
of P after each CLK edge (at the labelled node and at every gate terminal of its net) and the narrowest
ideal pulse, applied at P, with which the latch still captures both values; their ratio must be at
least 1.5. It also checks that the Liberty's CLK min_pulse_width (high and low) lies between the
shortest CLK pulse with which the cell still captures and 1.5 times it: a CLK pulse shorter than the
internal one cuts that one short (P then lasts about as long as CLK's pulse). `make pulse-sweep` does
the same at every corner of tech/corners.tsv into reports/pulse.md.

## Figures next to the targets (R+C extraction, same bench as dfbbp_1)
reports/figures.md holds the figures, char/targets.tsv the targets (its `*` rows hold for every cell);
the rows `target ardef_sc__pldetbb_1 ...` of reports/unmet.tsv are the targets this cell misses, with
their measured values (`make figures` writes both). Known causes:
- CLK->Q carries the pulse generator: the latch opens only once P has risen (CB, the AOI22 and the P
  inverter after the CLK edge), then DN -> A -> B -> Y -> Q. At the falling edge P starts one inverter
  (CB) later than at the rising edge, hence the two edges' imbalance.
- Hold is positive at both edges: the latch stays transparent while P lasts after the edge, so D must
  stay until P has closed; setup is negative for the same reason.
- Clock energy: every CLK edge switches the chain (CB, C2, C3, C4 once each) and PX, P and PB twice
  (the pulse rises and falls), where the transmission-gate cell switches two clock inverters once. An
  explicit-pulse cell (the next release) shares one generator among several latches.
- Area: 16 sites, see the layout section.
