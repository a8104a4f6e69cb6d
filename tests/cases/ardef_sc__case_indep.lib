/* Test case written directly for benches/indep (tests/test_03_indep.py). NOT a characterization.
   Each number is the result of ONE run of benches/indep/indep.py on the frozen netlist
   tests/cases/ardef_sc__tgdetbb_1_indep_case.spice at tt_027C_1v80 (rounded to 4 digits), so the
   pass case is self-consistent by construction: it shows the measurement is repeatable and the
   plumbing (table points, units, tolerances) right. The failing cases (corrupted copies made by
   the test) are what show the check's sensitivity. Every table holds only the one point the
   check uses (transition 0.1 ns, load 5 fF); entries the check does not measure are left out.
   Q's max_capacitance 0.004 pF was chosen below that one load (so the limit is "bound" and the
   check two-sided); its max_transition is the worst Q transition of the same run at 0.004 pF and
   0.1 ns (falling_edge rise_transition). */
library ("ardef_sc__case_indep") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    nom_voltage : 1.8;
    nom_temperature : 27.0;
    power_lut_template ("power_1") {
        variable_1 : "input_transition_time";
        index_1("1");
    }
    lu_table_template ("del_1x1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1");
        index_2("1");
    }
    lu_table_template ("vio_1x1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1");
        index_2("1");
    }
    lu_table_template ("mpw_1") {
        variable_1 : "related_pin_transition";
        index_1("1");
    }
    cell ("ardef_sc__tgdetbb_1") {
        cell_leakage_power : 0.02869;
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&!D&!Q";
            value : 0.02771;
        }
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&!D&Q";
            value : 0.02565;
        }
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&D&!Q";
            value : 0.03175;
        }
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&D&Q";
            value : 0.02966;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&!D&!Q";
            value : 0.02771;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&!D&Q";
            value : 0.02565;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&D&!Q";
            value : 0.03175;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&D&Q";
            value : 0.02966;
        }
        pin ("CLK") {
            capacitance : 0.001091;
            clock : "true";
            direction : "input";
            internal_power () {
                rise_power ("power_1") {
                    index_1("0.1");
                    values("0.00916");
                }
                fall_power ("power_1") {
                    index_1("0.1");
                    values("0.01210");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_1") {
                    index_1("0.1");
                    values("0.1677");
                }
                fall_constraint ("mpw_1") {
                    index_1("0.1");
                    values("0.2130");
                }
            }
        }
        pin ("D") {
            capacitance : 0.001090;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_1x1") {
                    index_1("0.1");
                    index_2("0.1");
                    values("0.09353");
                }
                fall_constraint ("vio_1x1") {
                    index_1("0.1");
                    index_2("0.1");
                    values("0.1169");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_1x1") {
                    index_1("0.1");
                    index_2("0.1");
                    values("-0.04395");
                }
                fall_constraint ("vio_1x1") {
                    index_1("0.1");
                    index_2("0.1");
                    values("-0.06274");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_falling";
                rise_constraint ("vio_1x1") {
                    index_1("0.1");
                    index_2("0.1");
                    values("0.07559");
                }
                fall_constraint ("vio_1x1") {
                    index_1("0.1");
                    index_2("0.1");
                    values("0.07969");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("vio_1x1") {
                    index_1("0.1");
                    index_2("0.1");
                    values("0.06504");
                }
                fall_constraint ("vio_1x1") {
                    index_1("0.1");
                    index_2("0.1");
                    values("-0.06421");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.004;
            max_transition : 0.05764;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1x1") {
                    index_1("0.1");
                    index_2("0.005");
                    values("0.2548");
                }
                cell_fall ("del_1x1") {
                    index_1("0.1");
                    index_2("0.005");
                    values("0.2362");
                }
                rise_transition ("del_1x1") {
                    index_1("0.1");
                    index_2("0.005");
                    values("0.06815");
                }
                fall_transition ("del_1x1") {
                    index_1("0.1");
                    index_2("0.005");
                    values("0.05010");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1x1") {
                    index_1("0.1");
                    index_2("0.005");
                    values("0.2533");
                }
                cell_fall ("del_1x1") {
                    index_1("0.1");
                    index_2("0.005");
                    values("0.3534");
                }
                rise_transition ("del_1x1") {
                    index_1("0.1");
                    index_2("0.005");
                    values("0.06872");
                }
                fall_transition ("del_1x1") {
                    index_1("0.1");
                    index_2("0.005");
                    values("0.05087");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1x1") {
                    index_1("0.1");
                    index_2("0.005");
                    values("0.2237");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1x1") {
                    index_1("0.1");
                    index_2("0.005");
                    values("0.3692");
                }
            }
        }
        pin ("RESET_B") {
            capacitance : 0.001089;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("vio_1x1") {
                    index_1("0.1");
                    index_2("0.1");
                    values("0.08765");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("vio_1x1") {
                    index_1("0.1");
                    index_2("0.1");
                    values("-0.06152");
                }
            }
        }
        pin ("SET_B") {
            capacitance : 0.001469;
            direction : "input";
        }
    }
}
