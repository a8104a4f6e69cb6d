# ardef_sc__tgdetbb2_1 — two-bit shared-clock transmission-gate dual-edge D flip-flop, active-low set and reset

Function: two flip-flops of `ardef_sc__tgdetbb_1` on one clock. Q0 takes D0 and Q1 takes D1 at
both CLK edges. SET_B and RESET_B are asynchronous, active low and shared: they force both bits
whatever the clock; when both are low, SET_B wins (Q0 = Q1 = 1). Liberty, Verilog model and
schematic agree on this.

Pins (schematic order): CLK D0 D1 RESET_B SET_B VGND VNB VPB VPWR Q0 Q1. No Q_N.
- D0, D1, RESET_B: the whole li pad of their poly contact. CLK: its li pad and its met1 (the mcon
  landing on the pad and the wire up to the bottom row's CLK track; the mcon clips the li pin, as
  in tgdetbb_1). Q0, Q1: the li wall that joins each output inverter's n and p stripes.
- SET_B: bit 0's li pad (tgdetbb_1's pin) and a met1 stretch in the middle of the top row, above
  its clock tracks (7.50 .. 8.06 um x 3.20 .. 3.46 um), joined by a via to SET_B's met2. The
  router reaches SET_B there: bit 0's li pad is hemmed in on met1 by the B landing on its left and
  SET_B's own mcon and via on its right (OpenROAD's pin access found no access point on it alone).

Size: 14.26 x 5.44 um (31 x 1 sites of `ardef_sc_dbl`, 0.46 x 5.44), 77.57 um2, 38.79 um2 a bit
(tgdetbb_1: 40.04). The issue's target (at most 27.65 um2 a bit, 22 sites) is not met, see the
layout section.
Rails: VGND centred on y = 0 and y = 5.44 (not joined inside the cell: the block's followpins
join them), VPWR on y = 2.72, nwell 1.305 .. 4.135 around the middle rail. No taps. The met1 rails
are whole; the li rail of VPWR is cut where DN0, Y0, DN1 and Y1 cross it in li.
Nothing of the cell is on met2 within 0.325 um of a rail, nor on met3 at all: the platform
grid's via stacks may land anywhere along every rail (`make pdn-zones`).

## Circuit (78 transistors; cells/ardef_sc__tgdetbb2_1/ardef_sc__tgdetbb2_1.spice)
- Each bit n (0, 1) is tgdetbb_1's circuit with the same device sizes (see
  cells/ardef_sc__tgdetbb_1/NOTES.md): DN<n> = !D<n>; latch L<n> (transparent while CLK = 0) and
  latch H<n> (transparent while CLK = 1), each an input transmission gate, an OAI21 storage gate
  B = !((R | A) & SET_B) and clocked-inverter feedback and mux leg onto Y<n>; Q<n> = !Y<n>.
- Shared: CKN = !CLK (n 0.52 / p 0.94), CKP = !CKN (n 0.6 / p 0.86), R = !RESET_B (n 0.42 / p 0.84).
  The clock buffers are wider than tgdetbb_1's (CKN n 0.42 / p 0.84, CKP n 0.6 / p 0.84) for the
  twice larger load. The schematic was drafted with both pmos at 1.0 um; one finger of 1.0 um does
  not fit the row (the bottom row's nwell edge and the poly pad between the n and p diffusions allow
  0.94 under CKN's 0.52 um nmos and 0.86 above CKP's 0.6 um nmos), so the schematic now has
  0.94 / 0.86 (changed with this layout).

**Slave latch for the planted-fault check: bit 1's latch L (node AL1)** (it holds Q1 while CLK is
high). The fault switch (`ARDEF_VARIANT=fault`, `make fault`) cuts AL1 from the n side of its
feedback clocked inverter exactly as tgdetbb_1 cuts AL: the li block that joins AL1's n and p
stripes between the input gate and the feedback is split (bit 1's top row, x 12.48 .. 12.82 um),
so the feedback's pull-down no longer reaches AL1. The fault copy extracts and fails LVS.

## Layout (cells/ardef_sc__tgdetbb2_1/ardef_sc__tgdetbb2_1.tcl)
Each bit is drawn as tgdetbb_1's columns c0 .. c8 (D inverter split over both rows, latch H and
OAI21 H in the bottom row, latch L and OAI21 L in the top row, the same li joins, clock twists,
storage-node met2 and B tracks: the shared procs of layout/tgbit.tcl) into a cell of its own in bit
coordinates. Bit 0 is placed as drawn
at the left edge, bit 1 mirrored in x at the right edge (Magic `getcell ... h`), and both are
flattened; the middle (x 5.72 .. 8.54 between the bits' diffusions) holds what they share, drawn in
cell coordinates:
- Bottom row: the R and CKN inverters in one diffusion (gates at 6.40 and 6.92: 0.52 um apart so
  that CKN's wider diffusion stays poly.4 from R's gate; one contact column on their shared stripe,
  `cell::sd_contact`), then CKN's pad at 7.86, joined in li to CKN's output wall: its poly rises
  through the middle rail as the gate of the CKP inverter in the top row.
- Top row: the Q0 and Q1 inverters in one diffusion (6.40, 6.86; output walls outward, the Q pins),
  the CKP inverter (7.86).
Shared nets run through the middle from bit to bit: the clocks on the met1 tracks of both rows
(bottom: CKN on T1O, CLK on T2; top: CKP on T1O, CKN on T2; each inverter's output joins its track
with a short met1 riser, the CLK pad and the top row's CKN pad theirs), R on met2 in the bottom row
(0.60 um above its rail, via at R's wall above the clock tracks), SET_B on met2 in the top row
(from each bit's SET_B pad: via right of c7, 0.915 um under the A vias past the OAI, up at x 5.87
and across at 1.70 over the Q pads). Y0 and Y1 reach their Q inverters' pads on met2 (0.60 um).
Changes from tgdetbb_1's columns inside a bit: no c9/c10 columns and no CKN poly crossing
(XCK); the clock tracks run on to the middle; SET_B's pad li reaches right to its mcon and via;
the top row's A via sits 0.10 um right of c8 on li reaching right from its pad (room for SET_B's
via). Internal met1 and met2 are obstructions in the LEF.
Pin access was checked with OpenROAD (`pin_access`, global and detailed routing of four instances
in R0, MY, MX and R180 next to four tgdetbb_1): every pin reached, 0 routing violations.

Width: 31 sites. Each bit keeps tgdetbb_1's 12.4 sites of columns c0 .. c8 (5.72 um of diffusion
and half a diffusion gap at the cell edge); the middle must hold, in one row, the two output
inverters and CKP (two diffusion groups, 2.19 um, plus the gaps to both bits), 2.73 um of the
2.82 um left. The 22-site target would need about 5 um a bit including the shared part, i.e. a
different latch floorplan (tgdetbb_1 itself takes 16 sites for one bit).

## Why the transmission-gate bit (not the pulsed latch)
Chosen from the figures of the two one-bit cells (reports/figures.md, R+C extraction, tt 27 C /
ss -40 C, issue 6's closing note):
- CLK->Q: tgdetbb_1 0.371-0.444 ns at tt (0.621-0.867 ns at ss) is at or under dfbbp_1's 0.575 ns
  (1.095 ns); pldetbb_1 is slower than dfbbp_1 at both corners (0.678 ns worst at tt, 1.233 ns at
  ss). Sharing a pulse generator over two bits loads P and PB twice and makes that worse.
- Clock energy: tgdetbb_1 24.6 fJ a captured bit against pldetbb_1's 81.4 fJ at tt. The pulsed
  cell's energy is its pulse generator (4 chain nodes once and PX/P/PB twice each edge); even halved
  by sharing it stays above 40 fJ a bit, far from the issue's 0.35 x dfbbp_1 (12.8 fJ at tt), while
  the transmission-gate bit shares its two clock inverters and keeps its latch load.
- Hold: tgdetbb_1's hold is negative at both edges; pldetbb_1's is +0.35 .. +0.44 ns at tt
  (+0.81 ns at ss), which a block pays in hold buffers on every bit.
- Area is the pulsed latch's one advantage (a shared generator and one latch a bit: about 60
  transistors for two bits against 78), but neither form reaches 27.65 um2 a bit in this row style,
  and area is the one figure the study weighs least against delay and energy.

## Figures
The figures are in reports/figures.md and reports/figures.tsv, which `make figures` writes
(char/figures.py, from the characterized Liberty of each cell and of dfbbp_1, both R+C-extracted);
the same run writes the targets this cell misses as `target ardef_sc__tgdetbb2_1 ...` rows of
reports/unmet.tsv.
