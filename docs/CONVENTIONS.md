# ARDEF working conventions (for everyone working in this tree)

## Tree
- `cells/<cell>/`   one folder a cell: layout source `<cell>.tcl`, reference schematic `<cell>.spice` (written directly; LVS reference),
                    Verilog model `<cell>.v`, generated specify `<cell>.specify.vh`, committed LEF `<cell>.lef`, `NOTES.md`,
                    damaged copies for the LVS gate `<cell>.damage.tsv` (read by `checks/damage_lvs.py`).
- `lib/`            library-level Liberty, kit-named: `ardef_sc__tt_027C_1v80.lib`, `ardef_sc__ss_n40C_1v60.lib` (generated, committed).
- `tech/`           technology numbers and corners (`corners.tsv`), site LEF, drawing rules dict. No drawing code.
- `layout/`         Magic Tcl drawing library (ardef.tcl), the double-height cell frame (dblcell.tcl: the procs
                    every two-row cell source shares), the transmission-gate bit (tgbit.tcl: sourced by the cells
                    that draw it) and build/extract scripts.
- `char/`           Liberty characterization (Python driving ngspice decks).
- `benches/`        SPICE benches: independent check, self-checking deck, Verilog-vs-ngspice compare.
- `checks/`         sign-off checkers (DRC runners, LVS, LEF, Liberty compare, XOR, damaged copies).
- `block/`          the ORFS block (config.mk, Verilog, SDC, spec).
- `tests/`          pytest, numbered by level: test_01_* rules/spec/kit, test_02_* devices, test_03_* cells,
                    test_04_* arrays, test_05_* block, test_06_cases.py: each deliberate test bug of the shared cases (a patch in `tests/fixtures/`, a row of `tests/cases/fixture_patches.tsv`) applied to a copy of the tree makes its selection of the suite fail, test_06_gates.py last: every per-cell gate recorded on every cell. `tests/cases/` inputs we wrote, `tests/fixtures/` files taken from elsewhere.
- `reports/`        short committed reports: `figures.md`, `unmet.tsv` (THE one list of unmet figures: what, target, measured).
                    Each writer replaces only the rows with its own prefix (`tools/unmet.py`): `selfcheck <cell> <corner> `
                    (make selfcheck), `scope ` (make unmet-scope, from `docs/scope.tsv`); other rows are written directly into the file (no program writes them).
- `docs/scope.tsv`  the brief's scope: every cell, fault, self-check, corner, figure and view, and how "built" is detected.
- `mk/<area>.mk`    make fragment of each area, included by the top Makefile after `mk/config.mk`.
- `build/`          every generated file (ignored by git). One run folder per worker: `build/<area>/<run>/`.

## Interfaces
- Cells: THE one list `cells/cells.tsv` (columns cell, edges, pulse, function); Python reads it through
  `tools/ardef_common.py` (`cells()`, `cell_info()`, `cell_list()`), make through `KNOWN_CELLS` / `CELLS`
  (`mk/config.mk`; `CELLS=<names>` narrows a run). Adding a cell = its folder `cells/<cell>/` + its row, nothing
  else: every gate, test and report runs over the list. Pins in kit order `CLK D RESET_B SET_B VGND VNB VPB VPWR Q`.
  Dual-edge: Q takes D at both CLK edges; SET_B and RESET_B active low, asynchronous; SET_B wins when both are low.
  What each cell is, and its planted fault, is in its `cells/<cell>/NOTES.md`. A cell's source
  (`cells/<cell>/<cell>.tcl`) builds on the double-height frame `layout/dblcell.tcl` (row mirroring, device table,
  wires, pads, hints, one rectangular shared S/D contact, rails and power/input/output pins) and the drawing
  library `layout/ardef.tcl`; a transmission-gate cell also sources `layout/tgbit.tcl` (one bit: latches,
  OAI21s, D's inverter in columns c0..c8), so two cells drawing that bit share one copy of it.
  A pulsed cell names its latch's clock node in the list's `pulse` column and puts a (non-port) label of that
  name on it, so both extractions name the node (`make pulse` drives and measures it there).
- Extraction reads the cell's GDS (what is made): a contact Magic holds but writes no cut for (an L-shaped
  contact region of two devices of different widths sharing a stripe) is an open there and fails LVS.
- Layout targets: `make build extract lvs fault` (or `make layout`, a few seconds a cell); per cell
  `build-<cell> extract-<cell> lvs-<cell> fault-<cell>`.
- Per-cell gates: every gate `<gate>` of `PER_CELL_GATES` (`mk/main.mk`, THE list; `make -s print-gates` prints the
  expected gate:cell pairs) has a per-cell target `<gate>-<cell>` (or its area's equivalent) whose recipe ends with
  `$(call gate_ok,<gate>,<cell>)` (writes `build/gates/<gate>/<cell>.ok`). The `pulse` gate applies only to cells whose
  `pulse` column is not `-`. `tools/gates.py check --since FILE` names every pair without a record newer than FILE;
  `tests/conftest.py` writes `build/gates/session.start` and the last test (`tests/test_06_gates.py`) runs that check.
  Tests reach per-cell gates through make (`checks/signoff.py` `make()`), so a test session records them and
  shares what make has already built (DRC runs leave `.ok` stamps only when clean).
- Mixed abutment array (`make drc-mixed`, `checks/wrap.py mixed`): rows of two cells between taps; left cells walk
  every ordered pair of (cell, orientation R0/MX/MY/R180) nodes when stacked, right cells give every node every
  node as its right neighbour: (4 x cells)^2 pairs side by side and stacked, checked in the GDS before it is
  written (`build/checks/drc-mixed/ardef_sc__mixed.pairs.txt`). Magic drc(full) and the KLayout deck must count 0.
- Layout outputs (target `make build extract`): `build/cells/<cell>/<cell>.gds`, `.mag`, `<cell>.lef`;
  `build/cells/<cell>/extract/<cell>_lvs.spice` and `<cell>_rc.spice` (R+C, same pin order as the schematic).
  Planted-fault copy: `build/fault/<cell>/extract/<cell>_rc.spice`.
- Extraction of any cell: `layout/extract.tcl` with env ARDEF_CELL, ARDEF_IN (a .mag folder or a .gds), ARDEF_OUT;
  the make rules pass the cell's GDS.
  The kit reference dfbbp_1 extracts from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag` (ports in kit order).
- Corners: `tech/corners.tsv` (name, model section, temp, vdd, RC rule, CI flag). Python: `tools/ardef_common.py`.
- Kit check: an unknown PDK stops with an error containing `nokit` and the kit's name; unknown cell/corner names it.

## Rules
- ngspice: one thread a run (`.spiceinit` with `set num_threads=1` in the run folder), fixed seeds, combined models
  `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <section>`.
- Parallel jobs sized to `nproc`. Limits by count, never by seconds. Never write into $PDK_ROOT.
- Every checker has a passing case and a failing case in tests. No stubs, no hard-coded results.
- Generated files carry a "generated by ... do not edit" header. Write outputs atomically (temp + rename).
- Short functions/procs, each with a one-line comment on what it is for.
- Under the platform's power grid: no cell shape on met2 or met3 within the PDN zones around its rails
  (`make pdn-zones`; `checks/pdn_zones.py derive --out F` prints and writes the zones derived from the platform's pdn.tcl).
