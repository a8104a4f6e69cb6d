# ARDEF block (gates 10 and 15)

`ardef_blk`: one loadable twisted-ring (Johnson) counter that takes its next value on both clock
edges, its bits spread over every cell of the list: `block/gen_block.py` writes the design from
`cells/cells.tsv` into the run folder (`<run>/src/ardef_blk.v`, marked generated), each cell of
`CELLS` `BLOCK_MIN_CELLS` (4) times, instance k of each cell in turn, bit after bit. Each cell's
pins come from the `.subckt` line of its reference schematic: `CLK`, `RESET_B`, `SET_B`, the supplies,
and data pins `D<s>`/`Q<s>` paired by suffix (`D`/`Q`, `D0`/`Q0`, `D1`/`Q1`, ...), one bit a
pair, connected by name (a two-bit cell needs no new code). Next state of each bit: `load ? d :
en ? <bit below> : q` (bit 0 takes the inverse of the top bit), two multiplexers of kit cells
whatever the width (a binary counter's carry grows with it: at 16 bits it missed setup at ss by
1.8 ns on the half-cycle paths). Ports: `clk rst_n set_n en load d[N-1:0] q[N-1:0]`. Our cells are
DONT_USE for synthesis (every cell of the library). ORFS platform sky130hd.

Floorplan (generated too, `<run>/src/ardef_blk.mk`, settings `gen_block.tsv`): the core keeps its
width (41.4 um: one met4 stripe of each supply net over it, room for a 31-site cell on each) and grows in double-height rows of
`ardef_sc_dbl` (at least 7) until every instance has a slot under a stripe of its net and our
cells plus 45 um2 of kit cells a bit fill at most 35 % of it. One cell (4 bits): die 52.44 x 48.96
um, 7 rows; two single-bit cells: 52.44 x 59.84 um, 9 rows; today's three cells (16 bits): 52.44 x
108.8 um, 18 rows. (With a 38.64 um core the die was 49.68 um wide: too narrow for the two-bit cell
on the VDD stripe.)

Margins of the flow's repair (it reads the tt Liberty only; sign-off checks ss too):
`CAP_MARGIN` (generated) brings each max_capacitance of our cells' pins at tt under the lowest at
the other CI corners, plus 10 %; `SLEW_MARGIN` 60 % (config.mk) covers the kit drivers' slower
transitions at ss on our input pins (max_transition 0.5 ns at both corners).

| file | what |
|---|---|
| `gen_block.py`, `gen_block.tsv` | the design from the cell list: Verilog, floorplan and margin fragment, instance list (`<run>/src/ardef_blk.{v,mk,tsv}`; rewritten only when their text changes) |
| `config.mk`, `constraint.sdc` | ORFS design config and SDC |
| `spec.tsv`, `spec_check.py` | the spec and its comparison with SDC / config.mk / sta.tcl (tests/test_01_spec.py) |
| `pdn_rows*.tcl`, `pdn_post.tcl` | PRE/POST_PDN hooks: double-height rows out for pdngen, back (R0) afterwards; then our cells fixed under the stripes |
| `pdn.tcl` | PDN_TCL: the platform's `pdn.tcl` sourced as it is, its met4 stripe offset replaced (`ARDEF_STRIPE_OFFSET`) |
| `place_stripes.tcl` | every instance of `ardef_sc__*` fixed (FIRM) under a met4 stripe before placement, VDD and VSS in turn |
| `check_rails.tcl` | every placed cell's VGND/VPWR met1 pin shapes against the followpin under them |
| `check_stripes.tcl` | every instance of `ardef_sc__*` under a whole met4 stripe, the full via stack on each of its rails of that net, every master under both nets, each cell of `ARDEF_CELLS` at least `ARDEF_MIN_CELLS` times |
| `odb_common.tcl` | OpenROAD Tcl procs shared by the hooks and checks |
| `rails_fault.tcl` | wrong databases for the rail and stripe checks (`nofix`: pdngen with the rows in; `moved`; `offstripe`, `left`/`right` + `ARDEF_SHIFT`, `novia`, `onenet`, `fewer`: one instance of the first cell less) |
| `swap_cell_gds.py` | the merged GDS with one cell's layout taken from another GDS (no new place and route) |
| `sta.tcl` | OpenSTA + OpenRCX at tt (nom calibre rules) and ss (max calibre rules); fails on a negative setup or hold slack at either corner, a max slew or max capacitance violator (OpenSTA's count, and each corner's worst check slack: the count misses a capacitance less than 1 fF past its limit), a check_setup warning; the summary gives each corner's worst slew and capacitance check |
| `magic_drc.tcl`, `klayout_drc.py` | Magic drc(full) and the kit KLayout deck on the merged GDS |
| `magic_extract.tcl`, `pwr_verilog.tcl`, `lvs_netgen.tcl`, `lvs_verdict.py` | block LVS |

Targets (mk/block.mk): `block`, `block-rails`, `block-stripes`, `block-sta`, `block-drc`,
`block-lvs`, `block-check` (all five checks), `block-damage-lvs` (failing case, below; one
`block-damage-lvs-<cell>` a cell). Run folder `BLOCK_RUN` (default build/block/run).
`ARDEF_VIEWS_DIR=<dir>` takes every cell's LEF/GDS/spice and both Liberty files from one folder;
`ARDEF_LIB_DIR=<dir>` the Liberty files alone (stand-ins, never committed). Each gate that passed
records itself for every cell of the block (`build/gates/<gate>/<cell>.ok`, gate names `block
block-rails block-stripes block-sta block-drc block-lvs block-damage-lvs`). `block-stripes` also
counts the instances of each cell of `CELLS` (at least `BLOCK_MIN_CELLS`); `block-rails` wants
every generated instance among the double-height cells; block LVS reads every cell's reference schematic.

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
(to 20.355 um), the rest of the grid is the platform's.
Where a cell of ours goes under a stripe (`block/place_stripes.tcl`): on a row of its site with the
whole stripe inside it, the stripe kept up to 0.5 um clear of the cell's signal pins within 1 um of
the rails the stack lands on (else centred; centred on the VDD stripe, ardef_sc__tgdetbb2_1's CLK,
Q1 and SET_B pins next to the stack left 19 route violations). The platform's tap checkerboard leaves
13.34 um between the taps of a double-height row, less than a 31-site cell (14.26 um): a tap under
the slot moves beside the cell in its own row, to the side that keeps the taps of its wells closest
(to the other side, 42 LU.2/LU.3 in Magic); block-drc checks the result. The core is 90 sites wide
so that the widest cell fits on the VDD stripe (block/gen_block.tsv). `block-damage-lvs` swaps in, for each
cell of the block in turn, a copy of it with met2 straps across its middle rail where the stacks
land (`checks/damage_straps.py`, which finds the interior rail and internal met1 of any cell): the
copy alone matches its schematic, block LVS on it must fail.
