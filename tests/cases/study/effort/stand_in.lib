/* Stand-in Liberty with the input capacitances that study/effort.tcl reads */
library (stand_in) {
    cell ("sky130_bl_sc_t16__inv_1") {
        pin (A) { capacitance : 0.003; }
    }
    cell ("sky130_bl_sc_t16__inv_2") {
        pin (A) { capacitance : 0.006; }
    }
    cell ("sky130_bl_sc_t16__inv_4") {
        pin (A) { capacitance : 0.012; }
    }
    cell ("sky130_bl_sc_t16__gray_aoi_2") {
        pin (GU) { capacitance : 0.010; }
        pin (PU) { capacitance : 0.012; }
        pin (GL) { capacitance : 0.012; }
    }
    cell ("sky130_bl_sc_t16__gray_oai_2") {
        pin (GUN) { capacitance : 0.008; }
        pin (PUN) { capacitance : 0.012; }
        pin (GLN) { capacitance : 0.012; }
    }
    cell ("sky130_bl_sc_t16__black_aoi_2") {
        pin (GU) { capacitance : 0.010; }
        pin (PU) { capacitance : 0.020; }
        pin (GL) { capacitance : 0.012; }
        pin (PL) { capacitance : 0.008; }
    }
    cell ("sky130_bl_sc_t16__black_oai_2") {
        pin (GUN) { capacitance : 0.008; }
        pin (PUN) { capacitance : 0.022; }
        pin (GLN) { capacitance : 0.012; }
        pin (PLN) { capacitance : 0.010; }
    }
}
