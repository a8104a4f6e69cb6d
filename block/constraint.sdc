# ARDEF block constraints (values stated in block/spec.tsv; tests/test_01_spec.py compares).
# Units of the kit Liberty: ns, pF.
current_design ardef_blk

create_clock -name clk -period 10.0 [get_ports clk]

set_input_delay  2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

set_max_transition 1.5 [current_design]
# max_capacitance: from the Liberty pins (no SDC limit)

set_timing_derate -late 1.05
set_timing_derate -early 0.95
