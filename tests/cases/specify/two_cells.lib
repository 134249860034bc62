/* two cells on a 3 by 3 grid whose middle point is the bench point */
library ("specify_two_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    voltage_map (VDD, 1.8);
    voltage_map (VSS, 0);
    lu_table_template ("delay_grid") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.001, 0.005, 0.02");
    }
    power_lut_template ("energy_slew") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.05, 0.2");
    }
    cell ("daslice_iso0") {
        area : 7.2;
        is_isolation_cell : true;
        pg_pin (VDD) {
            pg_type : primary_power;
            voltage_name : "VDD";
        }
        pin (A) {
            direction : input;
            capacitance : 0.002;
            isolation_cell_data_pin : true;
        }
        pin (ISO) {
            direction : input;
            capacitance : 0.002;
            isolation_cell_enable_pin : true;
        }
        pin (X) {
            direction : output;
            function : "(A & !ISO)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_slew") {
                    values ("0.004, 0.004, 0.005");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_grid") {
                    values ("0.080, 0.100, 0.160", \
                        "0.095, 0.1234, 0.180", \
                        "0.140, 0.170, 0.230");
                }
                rise_transition ("delay_grid") {
                    values ("0.030, 0.040, 0.090", \
                        "0.031, 0.041, 0.091", \
                        "0.035, 0.045, 0.095");
                }
                cell_fall ("delay_grid") {
                    values ("0.070, 0.090, 0.150", \
                        "0.085, 0.1456, 0.170", \
                        "0.130, 0.160, 0.220");
                }
            }
            timing () {
                related_pin : "ISO";
                timing_sense : negative_unate;
                cell_rise ("delay_grid") {
                    values ("0.060, 0.075, 0.120", \
                        "0.070, 0.0871, 0.135", \
                        "0.110, 0.125, 0.170");
                }
                cell_fall ("delay_grid") {
                    values ("0.055, 0.070, 0.110", \
                        "0.066, 0.0809, 0.125", \
                        "0.100, 0.115, 0.160");
                }
            }
        }
    }
    cell ("daslice_afa5") {
        area : 14.1;
        pin (A) {
            direction : input;
        }
        pin (B) {
            direction : input;
        }
        pin (COUT) {
            direction : output;
            function : "(A & B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("delay_grid") {
                    values ("0.13, 0.14, 0.18", \
                        "0.14, 0.15, 0.19", \
                        "0.17, 0.18, 0.23");
                }
                cell_fall ("delay_grid") {
                    values ("0.1, 0.11, 0.15", \
                        "0.11, 0.12, 0.16", \
                        "0.14, 0.15, 0.2");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise ("delay_grid") {
                    values ("0.14, 0.15, 0.19", \
                        "0.15, 0.16, 0.2", \
                        "0.18, 0.19, 0.24");
                }
                cell_fall ("delay_grid") {
                    values ("0.11, 0.12, 0.16", \
                        "0.12, 0.13, 0.17", \
                        "0.15, 0.16, 0.21");
                }
            }
        }
        pin (S) {
            direction : output;
            function : "(!(A & B))";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_grid") {
                    values ("0.19, 0.2, 0.24", \
                        "0.2, 0.21, 0.25", \
                        "0.23, 0.24, 0.29");
                }
                cell_fall ("delay_grid") {
                    values ("0.17, 0.18, 0.22", \
                        "0.18, 0.19, 0.23", \
                        "0.21, 0.22, 0.27");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise ("delay_grid") {
                    values ("0.2, 0.21, 0.25", \
                        "0.21, 0.22, 0.26", \
                        "0.24, 0.25, 0.3");
                }
                cell_fall ("delay_grid") {
                    values ("0.18, 0.19, 0.23", \
                        "0.19, 0.2, 0.24", \
                        "0.22, 0.23, 0.28");
                }
            }
        }
    }
}
