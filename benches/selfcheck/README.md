# benches/selfcheck: the self-checking counter (functional proof of a cell)

The modified up-counter of Ribas et al., *Self-Checking Test Circuits for Latches and Flip-Flops*
(`../shared/reference/001_e812393bf52040aa.txt`, section III, lines 48-57; Table III at lines
62-90; Table IV at lines 59-61 and 91-100), rebuilt for the dual-edge cells of the list (`cells/cells.tsv`,
edges `both`): `make selfcheck selfcheck-fault` runs it on every cell and on its planted-fault copy
(per cell: `selfcheck-<cell>`, `selfcheck-fault-<cell>`). It drives the kit pins `CLK D RESET_B SET_B Q`
of ONE flip-flop per instance: a multi-bit cell needs a deck of its own. `--cell` is required; a cell
whose `edges` is not `both` is refused by name. The figures under "Measured" are of both cells of the list.

| file | what it does |
|---|---|
| `sc_model.py` | golden model: the cell's truth table, the counter's next-state logic, the step schedule, and the coverage tables computed from any trace |
| `deck.py` | writes the ONE ngspice deck and reads back its trace and verdict |
| `selfcheck.py` | entry point: deck, ngspice (one thread), `result.json`, `coverage.md`/`.tsv`, unmet rows |
| `report.py` | coverage tables in the paper's Table IV form; rows of `reports/unmet.tsv` |
| `retention.py` | bench measuring how long each latch keeps its value with CLK held (the cut node's loss time) |

Make targets are in `mk/selfcheck.mk`, tests in `tests/test_03_selfcheck.py`.

## The circuit in the deck

- Four instances F1 (LSB) to F4 of the cell netlist (the RC extraction by default), each with
  its own SET_B and RESET_B, all on one CLK. Each Q has a 2 fF load.
- Next-state logic `D_i = Q_i xor (Q_1 ... Q_{i-1})` (the count goes up at EVERY CLK edge).
  It is ideal behavioural logic, not kit cells: B-sources with a smooth sigmoid (0.05 V wide,
  gain about 9) and 1 kOhm / 5 fF at each D.
- Stimulus: PWL sources for CLK and each SET_B/RESET_B, written from the golden schedule
  (the paper's synchronous mode, an external clock, line 12; nothing decodes the counter's state).
  Ramps 0.1 ns; an ordinary step is 5 ns.
- Checker in the circuit: the expected Q of each instance as a PWL source, a 0.2 ns strobe
  0.5 ns before the end of every step, and `err = strobe * sum(Q_i beyond its threshold)`
  (80 % / 20 % of VDD). `stop when v(err) > 0.5` halts the transient at the first wrong state
  (the paper: "Any circuit error stops automatically", line 38).
- The `.control` part then measures CLK, SET_B, RESET_B, D and Q of every step up to where the
  run stopped, writes them to `trace.txt`, compares Q with the expected count and quits 1
  printing `SELFCHECK FAIL step k ... expected count ... measured ...` at the first mismatch.
  `selfcheck.py` re-checks the trace against the golden model and reports an error if
  the deck and the trace disagree.
- Stop/resume at every step was tried first and dropped: in ngspice 45, after a
  `stop when time > t` set while the run is paused, the next time step skips the PWL corners
  (seen on a two-source test deck).

## The schedule (56 steps; the deck's header lists each one with its expected Q4..Q1)

1. IC: every RESET_B low, CLK low (the paper's general reset); release.
2. Count to 1 (CLK high): F1 stores 1 with D = 0, F2 stores 0 with D = 1.
   **Retention step, CLK held high** for `SC_HOLD` (latch L holds both values against D).
3. Count to 7 (CLK high), then the set-wins block on F4: RESET on; SET on (Q rises with R);
   RESET off (SET alone, D = 0); RESET on; SET off (Q falls, R wins now); one CLK edge under
   RESET; SET on; SET off; RESET off.
4. Count to 5 (CLK high) = the paper's 'state 1' (Q1..Q4 = 1 0 1 0). **Jump**: set F2, F4 and
   reset F1, F3 in one step (-> count 10), release in the next (Table III, S[4,2] R[3,1]).
5. Count to 13 (CLK low): **retention step, CLK held low** (latch H holds both values).
6. Count to 15 (CLK low), set-wins block on F4 again (the other CLK phase).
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

A row counts only when it is measured at a step whose state was checked correct.
Coverage of (a) or (b) below 100 % becomes a row of `reports/unmet.tsv`, not a failure.

## Measured (RC extraction from each cell's GDS, 2026-12-17; both cells of cells/cells.tsv)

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
- Run times on this machine, 2 cores (`taskset -c 0,1 make -j2 selfcheck selfcheck-fault`, one cell):
  69 s wall for all 8 jobs; one deck 15-18 s alone (39 s at ss_n40C under load), the fault deck 6 s
  alone.
