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
OpenSTA (`sta_check.py --cell`: no warning, every arc, the register edges of the cell's list row),
the output limits (`limits.py --cell`) and the area (`area_check.py`: the cell's LEF SIZE); then, for
the library, that `lib/` holds exactly the cells of the list in order (`merge_lib.py --check-cells`)
and, with every cell, that the merged files equal `lib/` (a missing or extra cell named) and read as
corners of one OpenSTA session. `CHAR_JOBS` (ngspice processes of one characterization) is by
default the cores divided over the make job slots the parts can use (`make -j2` on 8 cores: 4 each).
The same bench runs on the kit's `sky130_fd_sc_hd__dfbbp_1` (extracted from its own layout,
`make ref`) for `reports/figures.md` (`make figures`, `figures.py`: every cell of the list, then
dfbbp_1, at each corner) and `reports/sweep.md` (`make sweep`).

Files: `bench.sp.tmpl` (the deck: cell, four PWL sources, a load), `sim.py` (ngspice processes in
pipe mode, one a worker thread, many transients each through `alter`), `bench.py` (stimuli,
measurements, searches), `libwrite.py` (writer), `libparse.py` (reader), `limits.py` (output
limits: max_capacitance from the tables, and their check), `merge_lib.py` (the library file from
the cells' files; `--check-cells`), `compare_lib.py`, `sta_check.py`, `area_check.py` (the checks of
`make liberty-check`), `figures.py`, `targets.py` (reports and design targets: a `*` row of
`targets.tsv` is a target of every cell of the list), `settings.tsv` (every number of the bench),
`cells.tsv` (the reference cells the characterizer knows besides the list: clock edges, LEF for the
area; the library's own cells come from `cells/cells.tsv`).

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
