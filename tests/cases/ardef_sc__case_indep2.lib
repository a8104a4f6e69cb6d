/* Derived test case for benches/indep (tests/test_03_indep.py), two bits. NOT a characterization.
   Made by benches/indep/libedit.py: 'widen --bits 2 --mixed' of tests/cases/ardef_sc__case_indep.lib
   (its one-bit entries copied to bits 0 and 1, shared entries doubled, leakage states with both bits
   alike and mixed), then 'fill' with ONE run of benches/indep/indep.py on the frozen netlist
   tests/cases/ardef_sc__tgdetbb2_1_indep_case.spice at tt_027C_1v80 (4 significant digits): the
   pass case is self-consistent by construction; it shows the two-bit measurement is repeatable and
   its plumbing right. That netlist's bits differ (40 kohm on D1, 3 fF on Q1), so numbers given to
   the wrong bit fail. The failing cases are the corrupted copies the test makes. Every table holds
   only the one point the check uses; each Q's max_capacitance 0.004 pF lies below that load (limit
   bound, two-sided), its max_transition the worst Q transition measured there. */
library ("ardef_sc__case_indep") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    leakage_power_unit : "1nW" ;
    current_unit : "1mA" ;
    input_threshold_pct_fall : 50.0 ;
    input_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    slew_derate_from_library : 1.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    nom_voltage : 1.8 ;
    nom_temperature : 27.0 ;
    technology ("cmos") ;
    capacitive_load_unit (1.0000000000, "pf") ;
    power_lut_template ("power_1") {
        variable_1 : "input_transition_time" ;
        index_1 (1) ;
    }
    lu_table_template ("del_1x1") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 (1) ;
        index_2 (1) ;
    }
    lu_table_template ("vio_1x1") {
        variable_1 : "related_pin_transition" ;
        variable_2 : "constrained_pin_transition" ;
        index_1 (1) ;
        index_2 (1) ;
    }
    lu_table_template ("mpw_1") {
        variable_1 : "related_pin_transition" ;
        index_1 (1) ;
    }
    cell ("ardef_sc__tgdetbb2_1") {
        cell_leakage_power : 0.03621 ;
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&!D0&!D1&!Q0&!Q1" ;
            value : 0.03319 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&!D0&D1&!Q0&Q1" ;
            value : 0.03605 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&!D0&!D1&Q0&Q1" ;
            value : 0.03141 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&!D0&D1&Q0&!Q1" ;
            value : 0.03629 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&D0&D1&!Q0&!Q1" ;
            value : 0.04116 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&D0&!D1&!Q0&Q1" ;
            value : 0.03629 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&D0&D1&Q0&Q1" ;
            value : 0.03899 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&!CLK&D0&!D1&Q0&!Q1" ;
            value : 0.03604 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&!D0&!D1&!Q0&!Q1" ;
            value : 0.03325 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&!D0&D1&!Q0&Q1" ;
            value : 0.03611 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&!D0&!D1&Q0&Q1" ;
            value : 0.03147 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&!D0&D1&Q0&!Q1" ;
            value : 0.03635 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&D0&D1&!Q0&!Q1" ;
            value : 0.04122 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&D0&!D1&!Q0&Q1" ;
            value : 0.03635 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&D0&D1&Q0&Q1" ;
            value : 0.03905 ;
        }
        leakage_power () {
            when : "SET_B&RESET_B&CLK&D0&!D1&Q0&!Q1" ;
            value : 0.0361 ;
        }
        pin ("CLK") {
            capacitance : 0.004558 ;
            clock : "true" ;
            direction : "input" ;
            internal_power () {
                rise_power ("power_1") {
                    index_1 (0.1) ;
                    values (0.01157) ;
                }
                fall_power ("power_1") {
                    index_1 (0.1) ;
                    values (0.02423) ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : "min_pulse_width" ;
                rise_constraint ("mpw_1") {
                    index_1 (0.1) ;
                    values (0.1489) ;
                }
                fall_constraint ("mpw_1") {
                    index_1 (0.1) ;
                    values (0.2986) ;
                }
            }
        }
        pin ("D0") {
            capacitance : 0.00154 ;
            direction : "input" ;
            timing () {
                related_pin : "CLK" ;
                timing_type : "setup_rising" ;
                rise_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (0.07983) ;
                }
                fall_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (0.08551) ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : "hold_rising" ;
                rise_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (-0.03467) ;
                }
                fall_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (-0.02716) ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : "setup_falling" ;
                rise_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (0.119) ;
                }
                fall_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (0.09375) ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : "hold_falling" ;
                rise_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (-0.1141) ;
                }
                fall_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (-0.07843) ;
                }
            }
        }
        pin ("D1") {
            capacitance : 0.001543 ;
            direction : "input" ;
            timing () {
                related_pin : "CLK" ;
                timing_type : "setup_rising" ;
                rise_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (0.1406) ;
                }
                fall_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (0.1516) ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : "hold_rising" ;
                rise_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (-0.09564) ;
                }
                fall_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (-0.09253) ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : "setup_falling" ;
                rise_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (0.1802) ;
                }
                fall_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (0.1589) ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : "hold_falling" ;
                rise_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (-0.1753) ;
                }
                fall_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (-0.1427) ;
                }
            }
        }
        pin ("Q0") {
            direction : "output" ;
            max_capacitance : 0.004 ;
            max_transition : 0.0601 ;
            timing () {
                related_pin : "CLK" ;
                timing_type : "rising_edge" ;
                timing_sense : "non_unate" ;
                cell_rise ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.223) ;
                }
                cell_fall ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.2411) ;
                }
                rise_transition ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.07153) ;
                }
                fall_transition ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.04795) ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : "falling_edge" ;
                timing_sense : "non_unate" ;
                cell_rise ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.2449) ;
                }
                cell_fall ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.274) ;
                }
                rise_transition ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.07202) ;
                }
                fall_transition ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.0479) ;
                }
            }
            timing () {
                related_pin : "SET_B" ;
                timing_type : "preset" ;
                timing_sense : "negative_unate" ;
                cell_rise ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.2009) ;
                }
            }
            timing () {
                related_pin : "RESET_B" ;
                timing_type : "clear" ;
                timing_sense : "positive_unate" ;
                cell_fall ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.3663) ;
                }
            }
        }
        pin ("Q1") {
            direction : "output" ;
            max_capacitance : 0.004 ;
            max_transition : 0.09625 ;
            timing () {
                related_pin : "CLK" ;
                timing_type : "rising_edge" ;
                timing_sense : "non_unate" ;
                cell_rise ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.2498) ;
                }
                cell_fall ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.2574) ;
                }
                rise_transition ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.108) ;
                }
                fall_transition ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.06171) ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : "falling_edge" ;
                timing_sense : "non_unate" ;
                cell_rise ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.2719) ;
                }
                cell_fall ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.2904) ;
                }
                rise_transition ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.1085) ;
                }
                fall_transition ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.06167) ;
                }
            }
            timing () {
                related_pin : "SET_B" ;
                timing_type : "preset" ;
                timing_sense : "negative_unate" ;
                cell_rise ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.228) ;
                }
            }
            timing () {
                related_pin : "RESET_B" ;
                timing_type : "clear" ;
                timing_sense : "positive_unate" ;
                cell_fall ("del_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.005) ;
                    values (0.3828) ;
                }
            }
        }
        pin ("RESET_B") {
            capacitance : 0.001539 ;
            direction : "input" ;
            timing () {
                related_pin : "CLK" ;
                timing_type : "recovery_rising" ;
                rise_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (0.1076) ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : "removal_rising" ;
                rise_constraint ("vio_1x1") {
                    index_1 (0.1) ;
                    index_2 (0.1) ;
                    values (-0.07843) ;
                }
            }
        }
        pin ("SET_B") {
            capacitance : 0.005121 ;
            direction : "input" ;
        }
    }
}
