# ARDEF — dual-edge flip-flops with set and reset for SKY130

ARDEF is an open-source standard-cell study for the SkyWater SKY130 process (`sky130A`). Its question:
which dual-edge D flip-flop with asynchronous set and reset stays correct and keeps its timing from
-40 to 125 C? It answers with real cells, judged as library designers judge: a cell counts only when
it is clean in DRC and LVS, works after extraction, abuts, and routes in a real block, and it is
worth what its area, delay and energy are next to the kit's `sky130_fd_sc_hd__dfbbp_1`.

## On a fresh machine: two commands

```sh
make all     # set-up, then build, sign off and characterize every cell; prints the figures table
make test    # set-up, then the test suite (what CI runs: .ci/run)
```

Both start with `make setup`, which installs what is missing: Debian packages (`make gawk coreutils`)
and the Python packages of `requirements.txt` (pytest, klayout, numpy) into `$PYTHON_EXE`. The EDA
tools and the kit come with the `chip` machine this project runs on: Magic 8.3, netgen 1.5, ngspice 45,
OpenROAD 26Q2 with OpenSTA, KLayout 0.30, Icarus Verilog, Yosys, OpenROAD-flow-scripts in `$FLOW_HOME`
and `sky130A` in `$PDK_ROOT`; `make setup` stops with a clear error if one is missing. Defaults:
`PDK_ROOT=/opt/pdk PDK=sky130A PYTHON_EXE=/opt/eda/bin/python3 FLOW_HOME=/opt/orfs/flow`. Any other kit
stops every entry point with an error that says `nokit` and names it.

## Cells

| cell | function | size (um) | area (um2) | transistors | status |
|---|---|---|---|---|---|
| `ardef_sc__tgdetbb_1` | transmission-gate dual-edge D flip-flop, SET_B and RESET_B active low (SET_B wins), Q | 8.28 x 5.44 (double height) | 45.04 | 42 | signed off (see below) |

Pins in the kit's order: `CLK D RESET_B SET_B VGND VNB VPB VPWR Q`. All cells are double height
(5.44 um: VGND rails at y=0 and y=5.44, VPWR at y=2.72) on their own site `ardef_sc_dbl`
(0.46 x 5.44, `tech/ardef_sc__sites.lef`), placed with `initialize_floorplan -additional_sites`.
Each cell's notes: `cells/<cell>/NOTES.md`. Figures next to dfbbp_1: `reports/figures.md`
(CI corners) and `reports/sweep.md` (`make sweep`: tt at -40, 27 and 125 C). Figures not yet met:
`reports/unmet.tsv`, printed at the end of every CI run.

## Results so far

Both cells R+C-extracted from their own layouts and measured by the same bench (slew 0.1 ns,
load 5 fF); full tables in `reports/figures.md` and `reports/sweep.md`.

| figure | ardef_sc__tgdetbb_1 tt 27 C | dfbbp_1 tt 27 C | ardef_sc__tgdetbb_1 ss -40 C 1.60 V | dfbbp_1 ss -40 C 1.60 V |
|---|---|---|---|---|
| area (um2) | 45.04 | 32.53 | 45.04 | 32.53 |
| CLK rise -> Q rise / fall (ns) | 0.485 / 0.426 | 0.575 / 0.475 | 0.852 / 0.813 | 1.095 / 0.818 |
| CLK fall -> Q rise / fall (ns) | 0.445 / 0.673 | - | 0.809 / 1.302 | - |
| setup, rising / falling edge, worst D edge (ns) | 0.313 / 0.224 | 0.193 / - | 0.707 / 0.545 | 0.426 / - |
| hold, rising / falling edge, worst D edge (ns) | -0.101 / 0.105 | -0.061 / - | -0.153 / 0.252 | -0.101 / - |
| clock energy a cycle / a captured bit (fJ) | 47.9 / 23.9 | 36.6 / 36.6 | 37.2 / 18.6 | 28.2 / 28.2 |

At tt from -40 to 125 C the CLK->Q of both cells moves by less than 0.05 ns (`reports/sweep.md`).
The dual-edge cell spends about two thirds of the kit flop's clock energy per captured bit, at
1.4 times its area; its falling-edge path (Q fall through latch H's mux leg) is the slow one.

## Tree

```
cells/<cell>/      one folder a cell: layout source (.tcl), hand schematic (.spice, the LVS reference),
                   Verilog model (.v) + generated specify (.specify.vh), committed LEF, NOTES.md
lib/               library Liberty per corner, kit-named (ardef_sc__tt_027C_1v80.lib, ...), generated
tech/              corners (corners.tsv), site LEF, sky130A/rules.tcl: the rules dict (rule id beside each number)
layout/            Magic Tcl drawing library (ardef.tcl), build and extraction scripts
char/              Liberty characterization: Python driving ngspice decks
benches/           SPICE benches: independent check (indep), self-checking counter (selfcheck),
                   Verilog-vs-ngspice (vcompare), specify generation (verilog)
checks/            sign-off checkers: DRC (Magic, KLayout), LVS, LEF, XOR, damaged copies
block/             the ORFS block (config.mk, Verilog, SDC, spec.tsv) and its sign-off scripts
tests/             pytest by level: 01 rules/spec/kit, 02 devices, 03 cells, 04 arrays, 05 block;
                   tests/cases (inputs we wrote), tests/fixtures (files taken from elsewhere)
reports/           figures.md, sweep.md, unmet.tsv (generated, short)
mk/                one make fragment an area, included by the Makefile
build/             everything generated (not committed)
```

## Main targets

| target | what |
|---|---|
| `make layout` | build each cell from its Tcl source (Magic), extract (LVS and R+C), LVS against the hand schematic, planted-fault copy |
| `make drc` | Magic `drc(full)` and the kit's KLayout deck on each cell between tap cells and in a 2 x 2 abutment array |
| `make lef-check xor` | regenerated LEF = committed LEF, pins on labelled shapes; no kit cell equal to ours |
| `make liberty-check` | Liberty regenerated from ngspice on the R+C netlist, within 1 % / 0.5 ps of `lib/`, read by OpenSTA |
| `make indep verilog-check vcompare` | independent re-measurement of every Liberty entry type; specify = Liberty; Verilog model = ngspice |
| `make selfcheck selfcheck-fault` | the self-checking counter (Ribas et al.) passes; on the planted-fault copy it fails |
| `make block block-check` | OpenROAD block with every cell, each under a met4 stripe of the grid; rails, stripes and via stacks, STA at both CI corners, DRC and LVS of the merged GDS |
| `make damage-lvs damage-drc damage-lef block-damage-lvs` | damaged copies, each caught by its gate (the last: met2 straps across our cell's rail under the grid's stacks, block LVS) |
| `make figures sweep` | `reports/figures.md`, `reports/sweep.md` |
| `make unmet` | print the list of unmet figures |

Generated views are installed deliberately (`make lef-install liberty-install verilog-specify`);
CI only regenerates and compares.

## Substitutions

Every package named in the brief is served here; none was replaced.
