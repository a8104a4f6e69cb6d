# ARDEF block (gates 10 and 15)

`ardef_blk`: a 4-bit loadable counter that takes its next value on both clock edges, built on
four `ardef_sc__tgdetbb_1` (instantiated by hand in `ardef_blk.v`; DONT_USE for synthesis) with
kit cells for the next-state logic. ORFS platform sky130hd, die 49.68 x 48.96 um, core
38.64 x 38.08 um (14 unithd rows = 7 double-height rows of `ardef_sc_dbl`).

| file | what |
|---|---|
| `config.mk`, `constraint.sdc` | ORFS design config and SDC |
| `spec.tsv`, `spec_check.py` | the spec and its comparison with SDC / config.mk / sta.tcl (tests/test_01_spec.py) |
| `pdn_rows*.tcl`, `pdn_post.tcl` | PRE/POST_PDN hooks: double-height rows out for pdngen, back (R0) afterwards; then our cells fixed under the stripes |
| `pdn.tcl` | PDN_TCL: the platform's `pdn.tcl` sourced as it is, its met4 stripe offset replaced (`ARDEF_STRIPE_OFFSET`) |
| `place_stripes.tcl` | every instance of `ardef_sc__*` fixed (FIRM) under a met4 stripe before placement, VDD and VSS in turn |
| `check_rails.tcl` | every placed cell's VGND/VPWR met1 pin shapes against the followpin under them |
| `check_stripes.tcl` | every instance of `ardef_sc__*` under a whole met4 stripe, the full via stack on each of its rails of that net, every master under both nets |
| `odb_common.tcl` | OpenROAD Tcl procs shared by the hooks and checks |
| `rails_fault.tcl` | wrong databases for the rail and stripe checks (`nofix`: pdngen with the rows in; `moved`; `offstripe`, `left`/`right` + `ARDEF_SHIFT`, `novia`, `onenet`) |
| `swap_cell_gds.py` | the merged GDS with our cell's layout taken from another GDS (no new place and route) |
| `sta.tcl` | OpenSTA + OpenRCX at tt (nom calibre rules) and ss (max calibre rules) |
| `magic_drc.tcl`, `klayout_drc.py` | Magic drc(full) and the kit KLayout deck on the merged GDS |
| `magic_extract.tcl`, `pwr_verilog.tcl`, `lvs_netgen.tcl`, `lvs_verdict.py` | block LVS |

Targets (mk/block.mk): `block`, `block-rails`, `block-stripes`, `block-sta`, `block-drc`,
`block-lvs`, `block-check` (all five checks), `block-damage-lvs` (failing case, below). Run folder `BLOCK_RUN` (default build/block/run). `ARDEF_VIEWS_DIR=<dir>` takes
the cell's LEF/GDS/spice and both Liberty files from one folder (a stand-in, never committed).

Why the rows go out for pdngen: pdngen takes each followpin's net from row orientation; with the
5.44 um rows present it draws VPWR on every second VGND rail, silently (route DRC is clean).
They come back as R0 rows: the site is SYMMETRY Y only, and the rails are the same either way.

The kit has no 27 C Liberty: the tt corner pairs our tt_027C_1v80 with the kit's tt_025C_1v80.
The flow's own `make lvs` fails as installed; block LVS is Magic extraction + netgen.

Why our cells sit under the stripes (issue 5): the grid joins every followpin to each met4 stripe
by a via stack (met1-met2-met3-met4; its met2 pad is about 1.54 x 0.37 um, centred on the rail).
A cell's own met2 under such a pad is shorted to the rail (Magic DRC and the router stay silent:
the shapes merge), so the block proves each of our cells under a stack: VDD stripes (stack on the
middle VPWR rail) and VSS stripes (stacks on both VGND rails) in turn for each master. At the
platform's met4 offset (13.57 um) the tap cells sit under the stripes in this floorplan and no
double-height cell can hold a whole stack; the offset moves by half the VDD-VSS stripe distance
(to 20.355 um), the rest of the grid is the platform's. `block-damage-lvs` swaps in a copy of our
cell with met2 straps across its middle rail where the stacks land (`checks/damage_straps.py`;
the first layout of tgdetbb_1 is such a copy as it is): the copy alone matches its schematic,
block LVS on it must fail.
