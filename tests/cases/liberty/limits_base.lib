/* ARDEF test case for char/limits.py: a small library written directly (not a characterization
   result). Q's rise_transition at the largest slew (0.5 ns) crosses max_transition 0.5 ns at
   0.05 + 0.04 * 0.18 / 0.40 = 0.068 pF; max_capacitance is exactly there: passes. The other
   limits_*.lib files differ from it in one place each (see README.md). */
library ("case_limits_tt_027C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 0.5;
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.3, 0.5");
        index_2 ("0.01, 0.05, 0.09");
    }
    cell ("case_dff") {
        area : 45.0432;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0017;
            max_transition : 0.5;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            max_transition : 0.5;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.068;
            max_transition : 0.5;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                rise_transition ("del_3_3") {
                    index_1 ("0.1, 0.3, 0.5");
                    index_2 ("0.01, 0.05, 0.09");
                    values ("0.1000, 0.3000, 0.7000", \
                            "0.1000, 0.3000, 0.7000", \
                            "0.1200, 0.3200, 0.7200");
                }
                fall_transition ("del_3_3") {
                    index_1 ("0.1, 0.3, 0.5");
                    index_2 ("0.01, 0.05, 0.09");
                    values ("0.0800, 0.2000, 0.4500", \
                            "0.0800, 0.2000, 0.4500", \
                            "0.0800, 0.2000, 0.4500");
                }
            }
        }
    }
}
