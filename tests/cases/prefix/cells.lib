/* Stand-in Liberty file for tests/test_prefix.tcl: input pins only, with made-up capacitances */
library ("prefix_cells") {
    capacitive_load_unit (1, pf);
    cell ("sky130_bl_sc_t16__inv_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.004;
        }
    }
    cell ("sky130_bl_sc_t16__inv_2") {
        pin ("A") {
            direction : input;
            capacitance : 0.008;
        }
    }
    cell ("sky130_bl_sc_t16__inv_4") {
        pin ("A") {
            direction : input;
            capacitance : 0.016;
        }
    }
    cell ("sky130_bl_sc_t16__gray_aoi_2") {
        pin ("GU") {
            direction : input;
            capacitance : 0.0137;
        }
        pin ("PU") {
            direction : input;
            capacitance : 0.0166;
        }
        pin ("GL") {
            direction : input;
            capacitance : 0.0162;
        }
    }
    cell ("sky130_bl_sc_t16__gray_oai_2") {
        pin ("GUN") {
            direction : input;
            capacitance : 0.0123;
        }
        pin ("PUN") {
            direction : input;
            capacitance : 0.0171;
        }
        pin ("GLN") {
            direction : input;
            capacitance : 0.0166;
        }
    }
    cell ("sky130_bl_sc_t16__black_aoi_2") {
        pin ("GU") {
            direction : input;
            capacitance : 0.0137;
        }
        pin ("PU") {
            direction : input;
            capacitance : 0.0286;
        }
        pin ("GL") {
            direction : input;
            capacitance : 0.0162;
        }
        pin ("PL") {
            direction : input;
            capacitance : 0.0131;
        }
    }
    cell ("sky130_bl_sc_t16__black_oai_2") {
        pin ("GUN") {
            direction : input;
            capacitance : 0.0123;
        }
        pin ("PUN") {
            direction : input;
            capacitance : 0.0311;
        }
        pin ("GLN") {
            direction : input;
            capacitance : 0.0166;
        }
        pin ("PLN") {
            direction : input;
            capacitance : 0.0151;
        }
    }
}
