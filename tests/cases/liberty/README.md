# Liberty compare cases (char/compare_lib.py)

`base.lib` is a small library written directly (not a characterization result). Each other file is `base.lib` with one change
(its first-line comment says which) and the expected result of `compare_lib.py base.lib FILE`:

| file | change | limit | exit |
|---|---|---|---|
| delay_up_1p1.lib | cell_rise 0.4000 -> 0.4044 ns (+1.1 %) | 1 % = 4 ps | 1 |
| delay_down_1p1.lib | cell_rise 0.4000 -> 0.3956 ns (-1.1 %) | 1 % | 1 |
| delay_up_0p9.lib | cell_rise 0.4000 -> 0.4036 ns (+0.9 %) | 1 % | 0 |
| delay_down_0p9.lib | cell_rise 0.4000 -> 0.3964 ns (-0.9 %) | 1 % | 0 |
| delay_half.lib | cell_fall 0.6300 -> 0.3150 ns (halved) | 1 % | 1 |
| small_up_0p4ps.lib | setup 0.0200 -> 0.0204 ns (+2 %, 0.4 ps) | 0.5 ps > 1 % | 0 |
| small_up_0p6ps.lib | setup 0.0200 -> 0.0206 ns (+3 %, 0.6 ps) | 0.5 ps | 1 |
| small_down_0p4ps.lib | setup 0.0200 -> 0.0196 ns (-2 %, 0.4 ps) | 0.5 ps > 1 % | 0 |
| small_down_0p6ps.lib | setup 0.0200 -> 0.0194 ns (-3 %, 0.6 ps) | 0.5 ps | 1 |
| cap_up_1p1.lib | CLK capacitance +1.1 % | 1 % (no absolute limit) | 1 |
| cap_up_0p9.lib | CLK capacitance +0.9 % | 1 % | 0 |
| missing_arc.lib | setup_rising arc of D removed | structure | 1 |
| broken.lib | file cut short | unreadable | 2 |

# Output limit cases (char/limits.py)

`limits_base.lib` is a small library written directly: Q's rise_transition at the largest slew
(0.5 ns) reaches max_transition 0.5 ns at 0.068 pF, and max_capacitance is exactly there. Each
other `limits_*.lib` is `limits_base.lib` with one change (its first-line comment says which) and
the expected result of `limits.py FILE`:

| file | change | exit |
|---|---|---|
| limits_base.lib | (max_capacitance 0.068 pF: transition exactly 0.5 ns) | 0 |
| limits_cap_step_down.lib | max_capacitance 0.06799999 (one step, 1 in the 7th digit, inside) | 0 |
| limits_cap_step_up.lib | max_capacitance 0.06800001 (one step too large: 0.5000001 ns) | 1 |
| limits_cap_next_index.lib | max_capacitance 0.09, the largest characterized load (0.72 ns) | 1 |
| limits_cap_extrapolated.lib | max_capacitance 0.1, past the largest characterized load | 1 |
| limits_no_max_transition.lib | Q's max_transition removed | 1 |
| limits_worst_slew.lib | Q rise_transition at the middle slew 0.3 ns raised to 0.52 ns at 0.068 pF | 1 |
