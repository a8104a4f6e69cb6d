/* Derived test case (tests/test_03_verilog.py, development of the benches). NOT a characterization of
   ardef_sc__tgdetbb2_1: the entries of ardef_sc__tgdetbb_1 in lib/ardef_sc__tt_027C_1v80.lib (commit bdaf484)
   duplicated into a two-bit cell by benches/indep/libedit.py ('widen --bits 2'): pins D0/Q0 and D1/Q1
   each with the one-bit cell's D/Q entries, per-bit ff groups (CLK and !CLK, next_state D<n>), the shared
   entries (CLK, SET_B, RESET_B capacitances, CLK internal power, leakage) doubled: the numbers of two
   independent ardef_sc__tgdetbb_1 side by side sharing CLK, SET_B and RESET_B. Replace by the
   characterized cell of lib/ when it exists. */
library ("ardef_sc__tt_027C_1v80") {
    delay_model : "table_lookup" ;
    bus_naming_style : "%s[%d]" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    leakage_power_unit : "1nW" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    revision : 1.0 ;
    input_threshold_pct_rise : 50 ;
    output_threshold_pct_rise : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1 ;
    nom_process : 1.0 ;
    nom_temperature : 27 ;
    nom_voltage : 1.8 ;
    default_cell_leakage_power : 0.0 ;
    default_fanout_load : 1.0 ;
    default_inout_pin_cap : 0.0 ;
    default_input_pin_cap : 0.0 ;
    default_output_pin_cap : 0.0 ;
    default_leakage_power_density : 0.0 ;
    default_max_transition : 0.5 ;
    default_operating_conditions : "tt_027C_1v80" ;
    define ("violation_delay_degrade_pct", "timing", "string") ;
    technology ("cmos") ;
    capacitive_load_unit (1.0, "pf") ;
    voltage_map ("VPWR", 1.8) ;
    voltage_map ("VPB", 1.8) ;
    voltage_map ("VGND", 0) ;
    voltage_map ("VNB", 0) ;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0 ;
        temperature : 27 ;
        voltage : 1.8 ;
        tree_type : "balanced_tree" ;
    }
    lu_table_template ("del_3_4") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("0.03, 0.1, 0.5") ;
        index_2 ("0.0017, 0.005, 0.02, 0.08") ;
    }
    lu_table_template ("vio_3_3") {
        variable_1 : "related_pin_transition" ;
        variable_2 : "constrained_pin_transition" ;
        index_1 ("0.03, 0.1, 0.5") ;
        index_2 ("0.03, 0.1, 0.5") ;
    }
    lu_table_template ("vio_3") {
        variable_1 : "related_pin_transition" ;
        index_1 ("0.03, 0.1, 0.5") ;
    }
    power_lut_template ("pwr_3") {
        variable_1 : "input_transition_time" ;
        index_1 ("0.03, 0.1, 0.5") ;
    }
    cell ("ardef_sc__tgdetbb2_1") {
        area : 40.0384 ;
        cell_leakage_power : 0.03842434 ;
        leakage_power () {
            value : 0.0376901 ;
            when : "!CLK&!D0&!D1&!Q0&!Q1&RESET_B&SET_B" ;
        }
        leakage_power () {
            value : 0.03593192 ;
            when : "!CLK&!D0&!D1&Q0&Q1&RESET_B&SET_B" ;
        }
        leakage_power () {
            value : 0.0456746 ;
            when : "!CLK&D0&D1&!Q0&!Q1&RESET_B&SET_B" ;
        }
        leakage_power () {
            value : 0.04343612 ;
            when : "!CLK&D0&D1&Q0&Q1&RESET_B&SET_B" ;
        }
        leakage_power () {
            value : 0.03795712 ;
            when : "CLK&!D0&!D1&!Q0&!Q1&RESET_B&SET_B" ;
        }
        leakage_power () {
            value : 0.0361715 ;
            when : "CLK&!D0&!D1&Q0&Q1&RESET_B&SET_B" ;
        }
        leakage_power () {
            value : 0.0459429 ;
            when : "CLK&D0&D1&!Q0&!Q1&RESET_B&SET_B" ;
        }
        leakage_power () {
            value : 0.04370322 ;
            when : "CLK&D0&D1&Q0&Q1&RESET_B&SET_B" ;
        }
        leakage_power () {
            value : 0.02526378 ;
            when : "!CLK&!D0&!D1&Q0&Q1&RESET_B&!SET_B" ;
        }
        leakage_power () {
            value : 0.03247208 ;
            when : "!CLK&!D0&!D1&!Q0&!Q1&!RESET_B&SET_B" ;
        }
        ff ("IQ0", "IQ0_N") {
            clear : "!RESET_B" ;
            clear_preset_var1 : "H" ;
            clear_preset_var2 : "L" ;
            clocked_on : "CLK" ;
            next_state : "D0" ;
            preset : "!SET_B" ;
        }
        ff ("IQ1", "IQ1_N") {
            clear : "!RESET_B" ;
            clear_preset_var1 : "H" ;
            clear_preset_var2 : "L" ;
            clocked_on : "CLK" ;
            next_state : "D1" ;
            preset : "!SET_B" ;
        }
        ff ("IQ20", "IQ20_N") {
            clear : "!RESET_B" ;
            clear_preset_var1 : "H" ;
            clear_preset_var2 : "L" ;
            clocked_on : "!CLK" ;
            next_state : "D0" ;
            preset : "!SET_B" ;
        }
        ff ("IQ21", "IQ21_N") {
            clear : "!RESET_B" ;
            clear_preset_var1 : "H" ;
            clear_preset_var2 : "L" ;
            clocked_on : "!CLK" ;
            next_state : "D1" ;
            preset : "!SET_B" ;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            voltage_name : "VGND" ;
            related_bias_pin : "VNB" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            voltage_name : "VNB" ;
            physical_connection : "device_layer" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            voltage_name : "VPB" ;
            physical_connection : "device_layer" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            voltage_name : "VPWR" ;
            related_bias_pin : "VPB" ;
        }
        pin ("CLK") {
            capacitance : 0.011787912 ;
            clock : "true" ;
            direction : "input" ;
            fall_capacitance : 0.011757958 ;
            max_transition : 0.5 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            rise_capacitance : 0.011817866 ;
            internal_power () {
                rise_power ("pwr_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("0.03135162, 0.0309394, 0.0305852") ;
                }
                fall_power ("pwr_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("0.06778444, 0.06727694, 0.06701402") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "min_pulse_width" ;
                rise_constraint ("vio_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("0.2059265, 0.216825, 0.3882995") ;
                }
                fall_constraint ("vio_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("0.361986, 0.4238849, 0.8166641") ;
                }
            }
        }
        pin ("D0") {
            capacitance : 0.002345846 ;
            clock : "false" ;
            direction : "input" ;
            fall_capacitance : 0.002352166 ;
            max_transition : 0.5 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            rise_capacitance : 0.002339527 ;
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "setup_rising" ;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("0.1718024, 0.1950481, 0.2901859", "0.137911, 0.1608117, 0.2560756", "0.04082086, 0.06399337, 0.1563636") ;
                }
                fall_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("0.1635364, 0.1948528, 0.358677", "0.1366827, 0.166722, 0.3330123", "0.04260951, 0.07318464, 0.2461636") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "hold_rising" ;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("-0.06375294, -0.08701965, -0.1726445", "-0.04319851, -0.06820588, -0.1487308", "0.0109382, -0.006877134, -0.08197352") ;
                }
                fall_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("-0.05, -0.08018801, -0.2380339", "-0.02620191, -0.05830934, -0.2153838", "0.06805806, 0.03903341, -0.1209252") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "setup_falling" ;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("0.1768678, 0.2016528, 0.2995156", "0.1643149, 0.1894708, 0.2867489", "0.2339801, 0.2571232, 0.3449521") ;
                }
                fall_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("0.15, 0.1801672, 0.3420969", "0.1381752, 0.1682925, 0.3262443", "0.04536527, 0.07543252, 0.2242445") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "hold_falling" ;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("-0.1260692, -0.15086, -0.2481245", "-0.143892, -0.1684313, -0.2614849", "-0.2245915, -0.2473039, -0.3341453") ;
                }
                fall_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("-0.1140999, -0.1449428, -0.3032627", "-0.1096559, -0.1400841, -0.291622", "-0.02232708, -0.05224689, -0.1976966") ;
                }
            }
        }
        pin ("D1") {
            capacitance : 0.002345846 ;
            clock : "false" ;
            direction : "input" ;
            fall_capacitance : 0.002352166 ;
            max_transition : 0.5 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            rise_capacitance : 0.002339527 ;
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "setup_rising" ;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("0.1718024, 0.1950481, 0.2901859", "0.137911, 0.1608117, 0.2560756", "0.04082086, 0.06399337, 0.1563636") ;
                }
                fall_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("0.1635364, 0.1948528, 0.358677", "0.1366827, 0.166722, 0.3330123", "0.04260951, 0.07318464, 0.2461636") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "hold_rising" ;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("-0.06375294, -0.08701965, -0.1726445", "-0.04319851, -0.06820588, -0.1487308", "0.0109382, -0.006877134, -0.08197352") ;
                }
                fall_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("-0.05, -0.08018801, -0.2380339", "-0.02620191, -0.05830934, -0.2153838", "0.06805806, 0.03903341, -0.1209252") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "setup_falling" ;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("0.1768678, 0.2016528, 0.2995156", "0.1643149, 0.1894708, 0.2867489", "0.2339801, 0.2571232, 0.3449521") ;
                }
                fall_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("0.15, 0.1801672, 0.3420969", "0.1381752, 0.1682925, 0.3262443", "0.04536527, 0.07543252, 0.2242445") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "hold_falling" ;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("-0.1260692, -0.15086, -0.2481245", "-0.143892, -0.1684313, -0.2614849", "-0.2245915, -0.2473039, -0.3341453") ;
                }
                fall_constraint ("vio_3_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.03, 0.1, 0.5") ;
                    values ("-0.1140999, -0.1449428, -0.3032627", "-0.1096559, -0.1400841, -0.291622", "-0.02232708, -0.05224689, -0.1976966") ;
                }
            }
        }
        pin ("RESET_B") {
            capacitance : 0.004129372 ;
            clock : "false" ;
            direction : "input" ;
            fall_capacitance : 0.004129746 ;
            max_transition : 0.5 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            rise_capacitance : 0.004128996 ;
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "recovery_rising" ;
                rise_constraint ("vio_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("0.1656615, 0.1338135, 0.01128412") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "removal_rising" ;
                rise_constraint ("vio_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("-0.09453125, -0.06171875, 0.05046875") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "recovery_falling" ;
                rise_constraint ("vio_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("0.1751981, 0.1545177, 0.0611101") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "removal_falling" ;
                rise_constraint ("vio_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("-0.1300781, -0.1160156, -0.03315848") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "RESET_B" ;
                timing_type : "min_pulse_width" ;
                fall_constraint ("scalar") {
                    values (0.2004058) ;
                }
            }
        }
        pin ("SET_B") {
            capacitance : 0.0071157 ;
            clock : "false" ;
            direction : "input" ;
            fall_capacitance : 0.007376998 ;
            max_transition : 0.5 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            rise_capacitance : 0.006854404 ;
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "recovery_rising" ;
                rise_constraint ("vio_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("-0.02229596, -0.05200194, -0.1782513") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "removal_rising" ;
                rise_constraint ("vio_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("0.1523438, 0.1789062, 0.301317") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "recovery_falling" ;
                rise_constraint ("vio_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("-0.04347675, -0.08022597, -0.2771637") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "CLK" ;
                timing_type : "removal_falling" ;
                rise_constraint ("vio_3") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    values ("0.1355469, 0.1664844, 0.3407701") ;
                }
            }
            timing () {
                violation_delay_degrade_pct : 10 ;
                related_pin : "SET_B" ;
                timing_type : "min_pulse_width" ;
                fall_constraint ("scalar") {
                    values (0.1867332) ;
                }
            }
        }
        pin ("Q0") {
            direction : "output" ;
            function : "(CLK&IQ0)|(!CLK&IQ20)" ;
            max_capacitance : 0.03517159 ;
            max_transition : 0.5 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            timing () {
                related_pin : "CLK" ;
                timing_sense : "non_unate" ;
                timing_type : "rising_edge" ;
                cell_rise ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.3096157, 0.345039, 0.4894441, 1.05364", "0.3351739, 0.3707433, 0.5149619, 1.079189", "0.4461681, 0.4817568, 0.6262044, 1.190085") ;
                }
                rise_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.0561341, 0.09716069, 0.2953765, 1.101688", "0.05614303, 0.09748834, 0.2947436, 1.101988", "0.05592719, 0.09711156, 0.295642, 1.101925") ;
                }
                cell_fall ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.3526721, 0.3845984, 0.4771723, 0.735599", "0.3782639, 0.4101376, 0.5026557, 0.7610832", "0.4898964, 0.5215631, 0.6139738, 0.8720446") ;
                }
                fall_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.05842008, 0.08023164, 0.1575865, 0.4515774", "0.05824069, 0.08017796, 0.1575731, 0.45158", "0.05816334, 0.07967215, 0.1576304, 0.4516737") ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_sense : "non_unate" ;
                timing_type : "falling_edge" ;
                cell_rise ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.2934138, 0.3282462, 0.4706148, 1.033144", "0.3239626, 0.3588284, 0.5012084, 1.063552", "0.500636, 0.5355706, 0.678119, 1.240458") ;
                }
                rise_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.05660171, 0.09795293, 0.295043, 1.103293", "0.05671216, 0.09759734, 0.2958706, 1.103153", "0.05686859, 0.09809376, 0.2955394, 1.102991") ;
                }
                cell_fall ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.3810517, 0.4128762, 0.505161, 0.7632777", "0.4119186, 0.4438557, 0.5360945, 0.7943399", "0.5914165, 0.6233726, 0.7157444, 0.9739228") ;
                }
                fall_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.05856938, 0.07910838, 0.1565951, 0.4511327", "0.05869162, 0.07905792, 0.1564801, 0.4513313", "0.05860483, 0.07885252, 0.1566321, 0.4512558") ;
                }
            }
            timing () {
                related_pin : "SET_B" ;
                timing_sense : "negative_unate" ;
                timing_type : "preset" ;
                cell_rise ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.2435847, 0.279021, 0.4234815, 0.9872114", "0.2732848, 0.3087124, 0.4531308, 1.016913", "0.4304715, 0.466077, 0.6106369, 1.174501") ;
                }
                rise_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.05583641, 0.09718766, 0.2952292, 1.101585", "0.0558518, 0.09719026, 0.2951511, 1.101691", "0.05588539, 0.09697301, 0.2954556, 1.101958") ;
                }
            }
            timing () {
                related_pin : "RESET_B" ;
                timing_sense : "positive_unate" ;
                timing_type : "clear" ;
                cell_fall ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.4701311, 0.5029409, 0.5973215, 0.8575434", "0.5014031, 0.5344123, 0.6285974, 0.8887153", "0.6576681, 0.6903217, 0.7847413, 1.044614") ;
                }
                fall_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.06024151, 0.08143026, 0.1592509, 0.4523141", "0.06022499, 0.08127055, 0.1592955, 0.4527686", "0.06008966, 0.08110303, 0.1590959, 0.4527435") ;
                }
            }
        }
        pin ("Q1") {
            direction : "output" ;
            function : "(CLK&IQ1)|(!CLK&IQ21)" ;
            max_capacitance : 0.03517159 ;
            max_transition : 0.5 ;
            related_ground_pin : "VGND" ;
            related_power_pin : "VPWR" ;
            timing () {
                related_pin : "CLK" ;
                timing_sense : "non_unate" ;
                timing_type : "rising_edge" ;
                cell_rise ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.3096157, 0.345039, 0.4894441, 1.05364", "0.3351739, 0.3707433, 0.5149619, 1.079189", "0.4461681, 0.4817568, 0.6262044, 1.190085") ;
                }
                rise_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.0561341, 0.09716069, 0.2953765, 1.101688", "0.05614303, 0.09748834, 0.2947436, 1.101988", "0.05592719, 0.09711156, 0.295642, 1.101925") ;
                }
                cell_fall ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.3526721, 0.3845984, 0.4771723, 0.735599", "0.3782639, 0.4101376, 0.5026557, 0.7610832", "0.4898964, 0.5215631, 0.6139738, 0.8720446") ;
                }
                fall_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.05842008, 0.08023164, 0.1575865, 0.4515774", "0.05824069, 0.08017796, 0.1575731, 0.45158", "0.05816334, 0.07967215, 0.1576304, 0.4516737") ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_sense : "non_unate" ;
                timing_type : "falling_edge" ;
                cell_rise ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.2934138, 0.3282462, 0.4706148, 1.033144", "0.3239626, 0.3588284, 0.5012084, 1.063552", "0.500636, 0.5355706, 0.678119, 1.240458") ;
                }
                rise_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.05660171, 0.09795293, 0.295043, 1.103293", "0.05671216, 0.09759734, 0.2958706, 1.103153", "0.05686859, 0.09809376, 0.2955394, 1.102991") ;
                }
                cell_fall ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.3810517, 0.4128762, 0.505161, 0.7632777", "0.4119186, 0.4438557, 0.5360945, 0.7943399", "0.5914165, 0.6233726, 0.7157444, 0.9739228") ;
                }
                fall_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.05856938, 0.07910838, 0.1565951, 0.4511327", "0.05869162, 0.07905792, 0.1564801, 0.4513313", "0.05860483, 0.07885252, 0.1566321, 0.4512558") ;
                }
            }
            timing () {
                related_pin : "SET_B" ;
                timing_sense : "negative_unate" ;
                timing_type : "preset" ;
                cell_rise ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.2435847, 0.279021, 0.4234815, 0.9872114", "0.2732848, 0.3087124, 0.4531308, 1.016913", "0.4304715, 0.466077, 0.6106369, 1.174501") ;
                }
                rise_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.05583641, 0.09718766, 0.2952292, 1.101585", "0.0558518, 0.09719026, 0.2951511, 1.101691", "0.05588539, 0.09697301, 0.2954556, 1.101958") ;
                }
            }
            timing () {
                related_pin : "RESET_B" ;
                timing_sense : "positive_unate" ;
                timing_type : "clear" ;
                cell_fall ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.4701311, 0.5029409, 0.5973215, 0.8575434", "0.5014031, 0.5344123, 0.6285974, 0.8887153", "0.6576681, 0.6903217, 0.7847413, 1.044614") ;
                }
                fall_transition ("del_3_4") {
                    index_1 ("0.03, 0.1, 0.5") ;
                    index_2 ("0.0017, 0.005, 0.02, 0.08") ;
                    values ("0.06024151, 0.08143026, 0.1592509, 0.4523141", "0.06022499, 0.08127055, 0.1592955, 0.4527686", "0.06008966, 0.08110303, 0.1590959, 0.4527435") ;
                }
            }
        }
    }
}
