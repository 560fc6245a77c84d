/* Stand-in Liberty file for tests/test_path.tcl, with made-up tables */
library ("path_cells") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.80;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 0.6;
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.01, 0.1");
    }
    cell ("sky130_bl_sc_t16__gray_aoi_2") {
        pin ("GU") {
            direction : input;
            capacitance : 0.0137;
        }
        pin ("PU") {
            direction : input;
            capacitance : 0.0167;
        }
        pin ("GL") {
            direction : input;
            capacitance : 0.0161;
            rise_capacitance : 0.0160;
            fall_capacitance : 0.0162;
        }
        pin ("GN") {
            direction : output;
            timing () {
                related_pin : "GU";
                timing_sense : negative_unate;
                when : "!PU & !GL";
                cell_fall ("delay_2x2") {
                    values ("0.020, 0.080", "0.030, 0.090");
                }
            }
            timing () {
                related_pin : "GU";
                timing_sense : negative_unate;
                when : "!PU & GL";
                cell_fall ("delay_2x2") {
                    values ("0.030, 0.070", "0.040, 0.080");
                }
            }
            timing () {
                related_pin : "GU";
                timing_sense : negative_unate;
                when : "PU & !GL";
                cell_fall ("delay_2x2") {
                    values ("0.010, 0.050", "0.020, 0.060");
                }
            }
            timing () {
                related_pin : "GU";
                timing_sense : negative_unate;
                cell_fall ("delay_2x2") {
                    values ("0.050, 0.100", "0.060, 0.110");
                }
            }
        }
    }
    cell ("sky130_bl_sc_t16__gray_oai_2") {
        pin ("GLN") {
            direction : input;
            capacitance : 0.0165;
        }
    }
    cell ("sky130_bl_sc_t16__inv_2") {
        pin ("A") {
            direction : input;
            capacitance : 0.0084;
        }
    }
    cell ("sky130_bl_sc_t16__dff_tspc_2") {
        pin ("D") {
            direction : input;
            capacitance : 0.0042;
            rise_capacitance : 0.0040;
            fall_capacitance : 0.0044;
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0100;
        }
    }
}
