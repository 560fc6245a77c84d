/* Cells that tests/test_effort.tcl adds to stand_in.lib, inside its library group */
    cell ("sky130_bl_sc_t16__pg_2") {
        pin (A) { capacitance : 0.030; }
        pin (B) { capacitance : 0.030; }
    }
