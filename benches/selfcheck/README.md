# benches/selfcheck: the self-checking counter (functional proof of a cell)

The modified up-counter of Ribas et al., *Self-Checking Test Circuits for Latches and Flip-Flops*
(`../shared/reference/001_e812393bf52040aa.txt`, section III, lines 48-57; Table III at lines
62-90; Table IV at lines 59-61 and 91-100), rebuilt for the dual-edge cells of the list (`cells/cells.tsv`,
edges `both`): `make selfcheck selfcheck-fault` runs it on every cell and on its planted-fault copy
(per cell: `selfcheck-<cell>`, `selfcheck-fault-<cell>`). The deck reads the cell's bits from its
schematic's pins (`tools/ardef_common.cell_pins(cell)['bits']`: `D`/`Q`, or `D0`/`Q0`, `D1`/`Q1` ...)
and places the four counter bits in the instances (below); there is no per-cell code. `--cell` is
required; a cell whose `edges` is not `both` is refused by name, and a cell whose bits do not fit
the four-bit counter in at least two instances (3 bits, 4 or more) is refused with its bit count.

| file | what it does |
|---|---|
| `sc_model.py` | golden model: the cell's truth table, the counter's next-state logic, where each counter bit sits (`Layout`: instance and cell bit, from the pins), the step schedule, and the coverage tables computed from any trace |
| `deck.py` | writes the ONE ngspice deck and reads back its trace and verdict |
| `selfcheck.py` | entry point: deck, ngspice (one thread), `result.json`, `coverage.md`/`.tsv`, unmet rows |
| `report.py` | coverage tables in the paper's Table IV form; rows of `reports/unmet.tsv` |
| `retention.py` | bench measuring how long each latch of every bit keeps its value with CLK held (the cut node's loss time, at each Q and, when the netlist has it, at the node the schematic names) |

Make targets are in `mk/selfcheck.mk`, tests in `tests/test_03_selfcheck.py`.

## The circuit in the deck

- Four counter bits Q1 (LSB) to Q4 in m = 4 / (bits of the cell) instances F1..Fm of the cell
  netlist (the RC extraction by default), each instance with its own SET_B and RESET_B, all on one
  CLK. Counter bit i sits in instance ((i - 1) mod m) + 1, on the cell's bit (i - 1) div m:
  - single-bit cell: F1..F4 hold Q1..Q4 (as before multi-bit cells; the schedule is pinned by
    `tests/cases/selfcheck_schedule_1bit.tsv`);
  - two-bit cell: F1 holds Q1 (its Q0) and Q3 (its Q1), F2 holds Q2 (Q0) and Q4 (Q1). The bits of
    one instance share SET_B and RESET_B, so the jump S[4,2] R[3,1] of Table III (lines 62-90)
    sets F2 and resets F1 as a whole; a jump that would set and reset one instance is refused.
  Each Q has a 2 fF load; every Q of every instance is checked at every step.
- Next-state logic `D_i = Q_i xor (Q_1 ... Q_{i-1})` (the count goes up at EVERY CLK edge).
  It is ideal behavioural logic, not kit cells: B-sources with a smooth sigmoid (0.05 V wide,
  gain about 9) and 1 kOhm / 5 fF at each D.
- Stimulus: PWL sources for CLK and each instance's SET_B/RESET_B, written from the golden schedule
  (the paper's synchronous mode, an external clock, line 12; nothing decodes the counter's state).
  Ramps 0.1 ns; an ordinary step is 5 ns.
- Checker in the circuit: the expected Q of each instance as a PWL source, a 0.2 ns strobe
  0.5 ns before the end of every step, and `err = strobe * sum(Q_i beyond its threshold)`
  (80 % / 20 % of VDD). `stop when v(err) > 0.5` halts the transient at the first wrong state
  (the paper: "Any circuit error stops automatically", line 38).
- The `.control` part then measures CLK, SET_B, RESET_B (of each bit's instance), D and Q of every
  step up to where the run stopped, writes them to `trace.txt`, compares Q with the expected count
  and quits 1 printing `SELFCHECK FAIL step k ... expected count ... measured ...` at the first
  mismatch; for a multi-bit cell `result.json` names each wrong bit (`counter bit 3 = F1.Q1`).
  `selfcheck.py` re-checks the trace against the golden model and reports an error if
  the deck and the trace disagree.
- Stop/resume at every step was tried first and dropped: in ngspice 45, after a
  `stop when time > t` set while the run is paused, the next time step skips the PWL corners
  (seen on a two-source test deck).

## The schedule (56 steps for a single-bit cell, 66 for a two-bit cell; the deck's header lists each one with its expected Q4..Q1)

1. IC: every RESET_B low, CLK low (the paper's general reset); release.
2. Count to 1 (CLK high): Q1 stores 1 with D = 0, Q2 stores 0 with D = 1.
   **Retention step, CLK held high** for `SC_HOLD` (latch L holds both values against D).
   One retention step per cell bit: for cell bit p, whose lowest counter bit is c, the first count
   with bits 1..c+1 = 1..10 (c holds 1 against D = 0, c+1 holds 0 against D = 1). A two-bit cell
   adds count 7 for its bit Q1 (counter bits 3 and 4); a single-bit cell has count 1 only.
3. Count to 7 (CLK high), then the set-wins block on Q4's instance (F4; F2 of a two-bit cell, which
   moves Q2 with it): RESET on; SET on (Q rises with R);
   RESET off (SET alone, D = 0); RESET on; SET off (Q falls, R wins now); one CLK edge under
   RESET; SET on; SET off; RESET off.
4. Count to 5 (CLK high) = the paper's 'state 1' (Q1..Q4 = 1 0 1 0). **Jump**: set F2, F4 and
   reset F1, F3 in one step (-> count 10), release in the next (Table III, S[4,2] R[3,1]).
5. Count to 13 (CLK low): **retention step, CLK held low** (latch H holds both values); a
   two-bit cell counts on through 15 -> 0 to 7 (CLK low) for the retention step of its bit Q1.
6. Count to 15 (CLK low), set-wins block on Q4's instance again (the other CLK phase).
7. Count to 5 (now CLK low), **jump** again, count through 15 -> 0 -> 2.

The two jumps happen at both CLK levels, as in the paper's states 1 and 3. The paper needed a
fifth bit to tell those states apart and to reach "S = 1, D = 0" (S5, line 57); here the schedule
drives the stimulus, so four bits suffice and the set-wins block supplies "S = 1, D = 0".
(The paper's text says the jump resets bits 4 and 2 and sets 3 and 1, line 57; its Table III
header and Table IV say S[4,2] R[3,1]. The tables are consistent with the coverage, so this
counter follows the tables.)

## Coverage targets

Both CLK edges are active and SET_B-and-RESET_B-low is defined (set wins), so the universe is
larger than the paper's Table IV, which marks S = R = 1 "not applied" (line 55):

- (a) steady states S R CLK D Q: 8 with S = R = 0 (Q free), 4 each for S, R, and S+R: **20**.
- (b) single-input changes that move Q: S asserted with R = 0 (4) or R = 1 (4), S released with
  R = 1 (4), R asserted with S = 0 (4), CLK rise (2), CLK fall (2): **20**.
- (c) single-input changes that must leave Q unchanged (including D changes with no direct input
  change): 60. Information only, not a target (the paper reports about 50 % of the unexpected
  transitions for its counter, line 57; the metrics are not the same).

A row counts only when it is measured at a step whose state was checked correct. Rows are counted
over every bit of every instance; Fn in the tables is the instance (`1`) or, for a multi-bit
cell, the instance and its Q pin (`1.Q1`). Coverage of (a) or (b) below 100 % becomes a row of
`reports/unmet.tsv`, not a failure.

A multi-bit cell's `coverage.md` and `result.json` (`coverage_bits`) also give the counts each
cell bit reaches on its own (information, not a target). For the two-bit cell: Q0 (a) 20/20,
(b) 16/20; Q1 (a) 18/20, (b) 15/20. Full coverage on each bit alone cannot be reached with this
counter: a bit's instance-mate is a lower counter bit, so RESET held on Q3's or Q4's instance
also clears part of their carry, and Q3, Q4 never see "R = 1, D = 1"; most of the other missing
rows (set or reset asserted with the other D on that bit) would need further jumps.

## The retention bench

Four cases (CLK held high or low x stored 1 or 0), one instance each; every bit of the instance
stores the same value and D flips against it 2 ns after the capture; each Q is timed to its
VDD/2 crossing (keys `H1` ... for a single-bit cell, `H1 Q0`, `H1 Q1` ... for a multi-bit cell).
When the cell's schematic has a comment line `* Planted-fault node: <net>` (the two-bit cell's
names AL1) and the netlist has a net of that name, the node itself is timed too (its first
VDD/2 crossing later than 1 ns after the flip; a transparent latch's node follows D at the flip);
otherwise `retention.json` says the node is not a net of the netlist and the loss is read at Q.
`--expect fault` then also needs a loss on that node.

## Measured: the single-bit cells (RC extraction from each cell's GDS, 2026-12-17)

- Good cells, `make selfcheck`: ardef_sc__tgdetbb_1 and ardef_sc__pldetbb_1 PASS, all 56 steps, at
  tt_125C_1v80, tt_027C_1v80 and ss_n40C_1v60; coverage (a) 20/20, (b) 20/20, (c) 17/60 at each corner;
  10-13 s a deck. The good cells held all four retention cases for the 10 ms window at all three corners.
- Planted faults, `make selfcheck-fault` at tt_125C_1v80: both decks stop at **step 3, the CLK-high
  retention step** (expected count 1, F1 measured 0.000 V); coverage reached (a) 7/20, (b) 1/20.
  - tgdetbb_1 (n side of latch L's feedback cut from AL): the cut node loses a stored 1 (CLK held high)
    after 37.2 us; the other three cases hold for 10 ms.
  - pldetbb_1 (n side of the feedback cut from A): the one latch is cut at both CLK levels: a stored 1
    is lost after 48.4 us with CLK high and 44.0 us with CLK low; a stored 0 holds.
  The retention step, 1 ms, is 26.9x and 20.6x the slowest loss (`selfcheck-fault` fails below
  `SC_MARGIN` = 3x). Loss times are read with a largest time step of 5 us (window / 2000).
- Earlier (one cell, layout of 2026-12-16, .mag extraction, 50 us steps): tgdetbb_1's loss time was
  76.0 us at tt_125C_1v80, 839 us at tt_027C_1v80, 607 us at ss_n40C_1v60 (41.8 us for the schematic
  with the same cut): the hot corner loses 11x faster, hence the deck's fault corner tt_125C_1v80; with a
  10 us retention step the fault was caught at step 25 instead (release of the CLK-high jump).
- With multi-bit support, both single-bit cells' decks, traces, `result.txt`, coverage tables and
  `result.json`/`retention.json` (run time aside) came out byte-identical to those of the code before
  it: all 16 runs (3 corners good + retention, the fault and its retention, each cell).
- Run times on this machine, 2 cores (`taskset -c 0,1 make -j2 selfcheck selfcheck-fault`, one cell):
  69 s wall for all 8 jobs; one deck 15-18 s alone (39 s at ss_n40C under load), the fault deck 6 s
  alone.

## Measured: the two-bit cell ardef_sc__tgdetbb2_1 (2026-12-17)

66 steps; instances F1 (counter bits 1 and 3 on its Q0, Q1) and F2 (bits 2 and 4).

- RC extraction of the cell's layout (`make selfcheck selfcheck-fault`, as run by
  `tests/test_03_selfcheck.py`): good PASS at tt_125C_1v80, tt_027C_1v80 and ss_n40C_1v60, coverage
  (a) 20/20, (b) 20/20, (c) 23/60 at each corner (each cell bit alone: Q0 20/20, 16/20, 16/60;
  Q1 18/20, 15/20, 19/60); retention holds all eight cases (4 cases x 2 bits) for 10 ms at each corner.
  Planted fault (the layout's `fault` variant, AL1 cut from the n side of L1's feedback), tt_125C_1v80:
  the deck stops at **step 10, the CLK-high retention step of cell bit Q1** (count 7 expected,
  measured Q4..Q1 = 0 0 1 1: counter bit 3 = F1.Q1 lost its 1); coverage reached (a) 9/20, (b) 3/20.
  Retention: H1 Q1 lost after 37.8 us, every other case and bit Q0 hold; 1 ms = 26.5x the loss.
  The layout has no label on AL1, so the extraction has no net of that name: the loss is read at Q1.
- Schematic (pre-layout, the first schematic of the cell; fault: a copy with `XFL_NC1`'s AL1
  terminal on a net of its own): the same verdicts, coverage and stop step; H1 Q1 lost after
  29.0 us, the node AL1 itself crosses VDD/2 after 27.7 us (1 ms = 34.4x).
- Run times (2 processes on 2 cores, `make -j2` inside `tests/test_03_selfcheck.py` with all three
  cells, light load): the good deck 12.7 s at tt_125C_1v80, 14.8 s at tt_027C_1v80, 13.7 s at
  ss_n40C_1v60, the fault deck 6.3 s; the whole test file 4 min (the same run on a loaded machine
  earlier: 59-71 s a good deck, 14 min 42 s the file).
