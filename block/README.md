# ARDEF block (gates 10 and 15)

`ardef_blk`: a 4-bit loadable counter that takes its next value on both clock edges, built on
four `ardef_sc__tgdetbb_1` (instantiated by hand in `ardef_blk.v`; DONT_USE for synthesis) with
kit cells for the next-state logic. ORFS platform sky130hd, die 49.68 x 48.96 um, core
38.64 x 38.08 um (14 unithd rows = 7 double-height rows of `ardef_sc_dbl`).

| file | what |
|---|---|
| `config.mk`, `constraint.sdc` | ORFS design config and SDC |
| `spec.tsv`, `spec_check.py` | the spec and its comparison with SDC / config.mk / sta.tcl (tests/test_01_spec.py) |
| `pdn_rows*.tcl` | PRE/POST_PDN hooks: double-height rows out for pdngen, back (R0) afterwards |
| `check_rails.tcl` | every placed cell's VGND/VPWR met1 pin shapes against the followpin under them |
| `rails_fault.tcl` | wrong databases for the rail check (`nofix`: pdngen with the rows in; `moved`) |
| `sta.tcl` | OpenSTA + OpenRCX at tt (nom calibre rules) and ss (max calibre rules) |
| `magic_drc.tcl`, `klayout_drc.py` | Magic drc(full) and the kit KLayout deck on the merged GDS |
| `magic_extract.tcl`, `pwr_verilog.tcl`, `lvs_netgen.tcl`, `lvs_verdict.py` | block LVS |

Targets (mk/block.mk): `block`, `block-rails`, `block-sta`, `block-drc`, `block-lvs`,
`block-check`. Run folder `BLOCK_RUN` (default build/block/run). `ARDEF_VIEWS_DIR=<dir>` takes
the cell's LEF/GDS/spice and both Liberty files from one folder (a stand-in, never committed).

Why the rows go out for pdngen: pdngen takes each followpin's net from row orientation; with the
5.44 um rows present it draws VPWR on every second VGND rail, silently (route DRC is clean).
They come back as R0 rows: the site is SYMMETRY Y only, and the rails are the same either way.

The kit has no 27 C Liberty: the tt corner pairs our tt_027C_1v80 with the kit's tt_025C_1v80.
The flow's own `make lvs` fails as installed; block LVS is Magic extraction + netgen.
