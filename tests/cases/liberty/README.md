# Liberty compare cases (char/compare_lib.py)

`base.lib` is a small library written by hand. Each other file is `base.lib` with one change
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
