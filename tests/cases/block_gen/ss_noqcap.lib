/* ARDEF block generator case (tests/cases/block_gen/README.md): written directly, only the pins
   and their max_capacitance. */
library ("case_block_gen_ss_noqcap") {
    capacitive_load_unit (1.0, "pf");
    cell ("ardef_sc__fake_1") {
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; max_capacitance : 0.030; }
    }
    cell ("ardef_sc__fake2_1") {
        pin ("D0") { direction : "input"; }
        pin ("Q0") { direction : "output"; max_capacitance : 0.045; }
        pin ("Q1") { direction : "output";  }
    }
}
