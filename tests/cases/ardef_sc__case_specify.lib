/* Test case written directly for benches/verilog/gen_specify.py (tests/test_03_verilog.py).
   NOT a characterization: the numbers are set in this file, not measured, every one distinct, so that a
   generator that picks the wrong arc, table, edge or table point gives a wrong number.
   Kit-style layout (sky130_fd_sc_hd): ns, pF, nW; 3x3 delay tables, 2x2 constraint tables. */
library ("ardef_sc__case_specify") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8;
    nom_temperature : 27.0;
    power_lut_template ("power_inputs_3") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("constraint_2") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    cell ("ardef_sc__tgdetbb_1") {
        area : 29.3760000000;
        cell_leakage_power : 0.0123400000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clear_preset_var1 : "H";
            clear_preset_var2 : "L";
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
        }
        pin ("CLK") {
            capacitance : 0.0021100000;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_3") {
                    index_1("0.01, 0.1, 0.5");
                    values("0.0201, 0.0202, 0.0203");
                }
                rise_power ("power_inputs_3") {
                    index_1("0.01, 0.1, 0.5");
                    values("0.0211, 0.0212, 0.0213");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_2") {
                    index_1("0.1, 0.5");
                    values("0.2710, 0.4710");
                }
                fall_constraint ("constraint_2") {
                    index_1("0.1, 0.5");
                    values("0.2820, 0.4820");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0016600000;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.1110, 0.1610", "0.1210, 0.1710");
                }
                fall_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.1120, 0.1620", "0.1220, 0.1720");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("-0.0530, -0.0830", "-0.0430, -0.0730");
                }
                fall_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("-0.0540, -0.0840", "-0.0440, -0.0740");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_falling";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.1310, 0.1810", "0.1410, 0.1910");
                }
                fall_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.1320, 0.1820", "0.1420, 0.1920");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("-0.0630, -0.0930", "-0.0530, -0.0830");
                }
                fall_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("-0.0640, -0.0940", "-0.0540, -0.0840");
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
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.2101, 0.2401, 0.3301", "0.2301, 0.2601, 0.3501", "0.3001, 0.3301, 0.4201");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.2002, 0.2202, 0.2902", "0.2202, 0.2402, 0.3102", "0.2902, 0.3102, 0.3802");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.0203, 0.0603, 0.1903", "0.0213, 0.0613, 0.1913", "0.0223, 0.0623, 0.1923");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.0154, 0.0404, 0.1304", "0.0164, 0.0414, 0.1314", "0.0174, 0.0424, 0.1324");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.2205, 0.2505, 0.3405", "0.2405, 0.2705, 0.3605", "0.3105, 0.3405, 0.4305");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.2106, 0.2306, 0.3006", "0.2306, 0.2506, 0.3206", "0.3006, 0.3206, 0.3906");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.0207, 0.0607, 0.1907", "0.0217, 0.0617, 0.1917", "0.0227, 0.0627, 0.1927");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.0158, 0.0408, 0.1308", "0.0168, 0.0418, 0.1318", "0.0178, 0.0428, 0.1328");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.1809, 0.2109, 0.3009", "0.2009, 0.2309, 0.3209", "0.2709, 0.3009, 0.3909");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.0201, 0.0601, 0.1901", "0.0211, 0.0611, 0.1911", "0.0221, 0.0621, 0.1921");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.1911, 0.2111, 0.2811", "0.2111, 0.2311, 0.3011", "0.2811, 0.3011, 0.3711");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.0005, 0.005, 0.02");
                    values("0.0152, 0.0402, 0.1302", "0.0162, 0.0412, 0.1312", "0.0172, 0.0422, 0.1322");
                }
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0017700000;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.0913, 0.1413", "0.1013, 0.1513");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.0514, 0.0314", "0.0614, 0.0414");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_falling";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.0915, 0.1415", "0.1015, 0.1515");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_falling";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.0516, 0.0316", "0.0616, 0.0416");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_2") {
                    index_1("0.1, 0.5");
                    values("0.2317, 0.4317");
                }
            }
        }
        pin ("SET_B") {
            capacitance : 0.0018800000;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.0818, 0.1318", "0.0918, 0.1418");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.0419, 0.0219", "0.0519, 0.0319");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_falling";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.0820, 0.1320", "0.0920, 0.1420");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_falling";
                rise_constraint ("vio_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.1, 0.5");
                    values("0.0421, 0.0221", "0.0521, 0.0321");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_2") {
                    index_1("0.1, 0.5");
                    values("0.2222, 0.4222");
                }
            }
        }
    }
}
