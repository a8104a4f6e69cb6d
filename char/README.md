# char/ — Liberty characterization

`characterize.py` drives ngspice on one cell netlist at one corner and writes a Liberty file holding
that one cell (`build/char/cells/<cell>/ardef_sc__<corner>.lib`, one make target a cell and corner,
so cells and corners run in parallel). `merge_lib.py` merges the files of every cell of the list
(`cells/cells.tsv`) into the library file of the corner (kit naming `build/char/lib/ardef_sc__<corner>.lib`):
one library group, one set of templates (the parts' common header, which must be the same text),
then the cells in the order of the list, each cell group copied as written; its comment names, per
cell, the netlist and its sha256 prefix. `make liberty` does both; only `make liberty-install` copies
to `lib/` (whole libraries only: every cell of the list). `make liberty-check` runs, per cell
(`liberty-check-<cell>`, recorded as a gate), the comparison with `lib/` (`compare_lib.py --cell`),
OpenSTA (`sta_check.py --cell`: no warning, every arc of every bit, the register edges of the cell's
list row with every D as data pin and every Q as output, and each bit's own ff groups), yosys
(`yosys_check.py --cell`: `dfflibmap` maps no ordinary flop onto the cell), the output limits
(`limits.py --cell`) and the area (`area_check.py`: the cell's LEF SIZE); then, for
the library, that `lib/` holds exactly the cells of the list in order (`merge_lib.py --check-cells`)
and, with every cell, that the merged files equal `lib/` (a missing or extra cell named) and read as
corners of one OpenSTA session. `CHAR_JOBS` (ngspice processes of one characterization) is by
default the cores divided over the make job slots the parts can use (`make -j2` on 8 cores: 4 each).
The same bench runs on the kit's `sky130_fd_sc_hd__dfbbp_1` (extracted from its own layout,
`make ref`) for `reports/figures.md` (`make figures`, `figures.py`: every cell of the list, then
dfbbp_1, at each corner) and `reports/sweep.md` (`make sweep`).

Files: `bench.sp.tmpl` (the deck: cell, PWL sources of CLK, SET_B, RESET_B and of each bit's D, a
load on each bit's Q), `sim.py` (ngspice processes in
pipe mode, one a worker thread, many transients each through `alter`), `bench.py` (stimuli,
measurements, searches), `libwrite.py` (writer), `libparse.py` (reader), `limits.py` (output
limits: max_capacitance from the tables, and their check), `merge_lib.py` (the library file from
the cells' files; `--check-cells`), `compare_lib.py`, `sta_check.py`, `area_check.py` (the checks of
`make liberty-check`), `yosys_check.py`, `figures.py`, `targets.py` (reports and design targets: a `*`
row of `targets.tsv` is a target of every cell of the list, a `bits>N` row one of every cell of more
than N bits), `settings.tsv` (every number of the bench),
`cells.tsv` (the reference cells the characterizer knows besides the list: clock edges, LEF for the
area; the library's own cells come from `cells/cells.tsv`).

Cells of several bits (issue 7; no per-cell code): the bits are the D/Q pin pairs of the cell's
schematic (`tools/ardef_common.cell_pins`, `D`/`Q` or `D0`/`Q0`, `D1`/`Q1`, ...; a reference cell's
from its netlist, its `Q_N` unloaded). Every D has its own source, every Q its own load (the same
load value), and every run drives all bits and measures every Q:
- CLK->Q, SET_B->Q, RESET_B->Q: one run an arc gives the arc of every bit (each bit's own tables,
  its Q's max_capacitance from them).
- setup and hold: the searches of all bits advance in lockstep, one transient a step, each bit's D
  at its own trial time (`bench.drive_many`); a bit whose search has ended keeps its D still. Each
  bit's table is its own (on a behavioural two-bit flop: equal to the bit searched alone,
  tests/test_03_liberty_bits.py). Runs: about the most of the bits', not their sum.
- recovery, removal and pulse widths of the shared pins (SET_B, RESET_B, CLK): one value a pin; the
  search's metric is the worst bit's (every bit must pass).
- pin capacitance of each D: that D alone toggles; CLK internal power: ONE figure for the cell (every
  D = Q, no output changes); leakage: the 10 states with D and Q the same in every bit (leakage adds
  up over the bits, so their mean is the mean over all states), `when` over CLK, every D, every Q,
  RESET_B, SET_B.
- Liberty: per bit one ff group on CLK and one on !CLK (`IQ_<s>`/`IQ_N_<s>`, `IQ2_<s>`/`IQ2_N_<s>`
  for suffix s; `IQ`, `IQ2` for a one-bit cell), next_state its D, Q<s> =
  `(CLK&IQ_<s>)|(!CLK&IQ2_<s>)`. OpenSTA counts the cell as a register of both edges with every D as
  data pin and every Q as output whatever the ff groups of one bit are (its view is per instance), so
  `sta_check.py` also checks each bit's ff groups in the Liberty (`model_problems`).
- Figures: CLK->Q, setup and hold of a cell of several bits are the worst over its bits in the main
  table (each bit's in a second table and as `<figure>@<Q>` in figures.tsv); `bits`, `area_bit` =
  area / bits; `e_bit` = clock energy a cycle / (edges used x bits).

Method (numbers in `settings.tsv`):
- thresholds: delay 50-50 %, slew 20-80 %, derate 1.0 (kit); a slew s is a linear ramp of s/0.6.
- tables: input slew 0.03 / 0.1 / 0.5 ns x load 0.0017 / 0.005 / 0.02 / 0.08 pF. 0.1 ns / 5 fF is the
  figures point (on the grid, no interpolation in the report); 0.5 ns is a kit constraint index.
- limits (`limits.py`): `max_transition` 0.5 ns (settings.tsv, the largest characterized slew) on
  every pin and as `default_max_transition`, as the kit states one number for inputs and outputs.
  `max_capacitance` of Q, per corner: the largest load at which every Q transition (every arc, every
  characterized input slew) stays within it, interpolated in the tables as written, rounded down to
  7 digits, never past 0.08 pF (no extrapolation). The current cell: 0.0373 pF at tt_027C_1v80,
  0.0199 pF at ss_n40C_1v60 (Q rise is the slow edge). `limits.py LIB...` checks every output of
  every cell of a Liberty (run by `make liberty-check` and tests/test_03_liberty_limits.py).
- each run starts from a fresh circuit (`reset`: no solution carried over from the run before) and
  from Q set by a SET_B or RESET_B pulse released at 0.5 ns; the measured edge is at 5 ns; D's
  early change comes 4 ns before it (recovery/removal: D at its value from the start).
- setup, hold, recovery: the kit criterion, CLK->Q (or SET_B/RESET_B->Q) pushed out by 10 % of the
  reference delay taken with the constrained pin 2 ns away; a run fails outright if Q does not end
  at the captured value or moves back by more than 10 % of VDD after settling. Removal: Q must stay
  within 10 % of VDD of its forced value. Pulse widths: the same push-out/hold test on a pulse.
  Constraint tables: CLK slew x D slew (3 x 3); recovery/removal/CLK pulse width by CLK slew;
  SET_B/RESET_B pulse width at 0.1 ns. Load 5 fF.
- CLK pulse width (high and low): D at its new value 4 ns before the pulse; Q must take it at the
  first edge of the pulse that the cell uses, within the push-out, and hold it through the other
  edge to the end. Searched for D = 1 (Q rises) AND D = 0 (Q falls); the larger width is written
  (either value must get in). A cell that captures at both edges is judged at the opening edge: a
  pulsed latch whose internal pulse a short CLK pulse cuts short fails once the cut pulse no longer
  writes its latch in time (tests/test_03_liberty.py, a behavioural pulsed latch). Searching D = 1
  alone (before) under-stated ardef_sc__tgdetbb_1's CLK pulse widths: its latch takes a 0 more slowly.
- search: from a guess (the neighbour's result, extrapolated), a doubling step out to a bracket,
  then Illinois false position / bisection; at most 24 runs; stops within 0.5 ps or 0.5 % of the
  reference delay; the result is interpolated between the last failing and passing points.
- capacitance: charge through the input source over each ramp / VDD (mean of CLK low and high).
- CLK internal energy: charge from VPWR+VPB over each CLK edge times VDD, less the quiet current,
  with D = Q (no output change), mean of Q = 0 and 1.
- leakage: each of 10 states (CLK, D, Q with SET_B = RESET_B = 1; set; reset) held 2 ms under gear
  with steps up to 5 us, then averaged over 1 ms (with 10-50 ps steps the charge-based models add a
  spurious current of up to 4x in some states; at ss_n40C_1v60 stack nodes settle in ~100 us).
  Repeatability: 2 / 20 / 200 ms quiet times agree within +-2 %.
- transient: gear, reltol 1e-4, trtol 1, max step 0.1 ns (within about 1 ps of 1 ps steps).
- determinism: no random sources, fixed seed, a fresh circuit each run; the result does not depend
  on the number of jobs (2 and 6 jobs gave identical files). Without the `reset`, ngspice started
  each operating point from the run before and leakage moved by 3 %.
