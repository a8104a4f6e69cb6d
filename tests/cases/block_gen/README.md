# Block generator cases (block/gen_block.py, tests/test_05_block_gen.py)

Cell lists written directly for the tests (not generated), each with its cells' folders beside it (as cells/cells.tsv has), and
two small Liberty files. Not characterization results, not layouts: only what the generator reads
(the `.subckt` line of `<cell>.spice`, the SIZE of `<cell>.lef`, max_capacitance of each output)
and a behavioural model `<cell>.v` for the simulation of the generated block.

| list | cells | expected |
|---|---|---|
| cells.tsv | ardef_sc__fake_1 (one bit: CLK D RESET_B SET_B Q), ardef_sc__fake2_1 (two bits, pins D0 D1 Q0 Q1 in a shuffled order) | a design, bits paired by suffix |
| cells_badpin.tsv | ardef_sc__badpin_1: a pin SCE | error naming SCE |
| cells_unpaired.tsv | ardef_sc__unpaired_1: D0 D1 but Q0 only | error naming the data pins |
| cells_noclk.tsv | ardef_sc__noclk_1: no CLK | error naming the cell |
| cells_nospice.tsv | ardef_sc__nospice_1: no schematic | error naming the file |
| cells_wrongsub.tsv | ardef_sc__wrongsub_1: its schematic defines another subcircuit | error naming the file |

`tt.lib` / `ss.lib`: Q max_capacitance 0.040 / 0.030 pF (fake_1), Q0 and Q1 0.050 / 0.045 pF
(fake2_1): the margin the ss file asks for is 25 % (fake_1 decides). `ss_noqcap.lib`: fake2_1's Q1
states no max_capacitance (error naming the pin).
