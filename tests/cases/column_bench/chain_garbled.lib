/* chain.lib with a short row in the CIN to S cell_fall table */
library ("handcalc_chain") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    lu_table_template ("delay_grid") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2, 0.8");
        index_2 ("0.001, 0.005, 0.012, 0.03");
    }
    cell ("daslice_cma") {
        pin (CIN) {
            direction : input;
            capacitance : 0.008;
        }
        pin (COUT) {
            direction : output;
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                cell_rise ("delay_grid") {
                    values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1", "0.15, 0.15, 0.15, 0.15", "0.3, 0.3, 0.3, 0.3");
                }
                rise_transition ("delay_grid") {
                    values ("0.2, 0.2, 0.2, 0.2", "0.2, 0.2, 0.2, 0.2", "0.2, 0.2, 0.2, 0.2", "0.2, 0.2, 0.2, 0.2");
                }
                cell_fall ("delay_grid") {
                    values ("0.2, 0.2, 0.2, 0.2", "0.2, 0.2, 0.2, 0.2", "0.2, 0.2, 0.2, 0.2", "0.2, 0.2, 0.2, 0.2");
                }
                fall_transition ("delay_grid") {
                    values ("0.05, 0.05, 0.05, 0.05", "0.05, 0.05, 0.05, 0.05", "0.05, 0.05, 0.05, 0.05", "0.05, 0.05, 0.05, 0.05");
                }
            }
        }
        pin (S) {
            direction : output;
            timing () {
                related_pin : "CIN";
                timing_sense : negative_unate;
                cell_rise ("delay_grid") {
                    values ("0.25, 0.25, 0.25, 0.25", "0.25, 0.25, 0.25, 0.25", "0.25, 0.25, 0.25, 0.25", "0.25, 0.25, 0.25, 0.25");
                }
                rise_transition ("delay_grid") {
                    values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
                }
                cell_fall ("delay_grid") {
                    values ("0.3, 0.3, 0.3, 0.3", "0.4, 0.4, 0.4", "0.5, 0.5, 0.5, 0.5", "0.9, 0.9, 0.9, 0.9");
                }
                fall_transition ("delay_grid") {
                    values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1");
                }
            }
        }
    }
}
