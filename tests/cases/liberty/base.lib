/* ARDEF test case for char/compare_lib.py: a small library written directly (not a characterization
   result). The other files in this folder differ from it in one figure each (see README.md). */
library ("case_tt_027C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1.0;
    nom_temperature : 27;
    nom_voltage : 1.8;
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 0.5");
        index_2 ("0.005, 0.05");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.1, 0.5");
        index_2 ("0.1, 0.5");
    }
    cell ("case_dff") {
        area : 45.0432;
        cell_leakage_power : 0.02;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0017;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.1, 0.5");
                    values ("0.0200, 0.1500", \
                            "0.0600, 0.2000");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.1, 0.5");
                    values ("0.2500, 0.4000", \
                            "0.3000, 0.4500");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_2_2") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.005, 0.05");
                    values ("0.4000, 0.7000", \
                            "0.4800, 0.7800");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.005, 0.05");
                    values ("0.3500, 0.5500", \
                            "0.4300, 0.6300");
                }
            }
        }
    }
}
