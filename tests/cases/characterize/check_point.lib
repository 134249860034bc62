library ("case_check_point") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("delay_grid") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2, 0.8");
        index_2 ("0.001, 0.005, 0.012, 0.03");
    }
    cell ("daslice_afa6") {
        area : 28.152;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (COUT) {
            direction : output;
            function : "(A & (B | CIN))";
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_grid") {
                    values ("0.0675, 0.09, 0.1125, 0.135", \
                        "0.1125, 0.15, 0.1875, 0.225", \
                        "0.1575, 0.21, 0.2625, 0.315", \
                        "0.2025, 0.27, 0.3375, 0.405");
                }
                rise_transition ("delay_grid") {
                    values ("0.0405, 0.054, 0.0675, 0.081", \
                        "0.0675, 0.09, 0.1125, 0.135", \
                        "0.0945, 0.126, 0.1575, 0.189", \
                        "0.1215, 0.162, 0.2025, 0.243");
                }
                cell_fall ("delay_grid") {
                    values ("0.063, 0.084, 0.105, 0.126", \
                        "0.105, 0.14, 0.175, 0.21", \
                        "0.147, 0.196, 0.245, 0.294", \
                        "0.189, 0.252, 0.315, 0.378");
                }
                fall_transition ("delay_grid") {
                    values ("0.0225, 0.03, 0.0375, 0.045", \
                        "0.0375, 0.05, 0.0625, 0.075", \
                        "0.0525, 0.07, 0.0875, 0.105", \
                        "0.0675, 0.09, 0.1125, 0.135");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_grid") {
                    values ("0.09, 0.12, 0.15, 0.18", \
                        "0.15, 0.2, 0.25, 0.3", \
                        "0.21, 0.28, 0.35, 0.42", \
                        "0.27, 0.36, 0.45, 0.54");
                }
                rise_transition ("delay_grid") {
                    values ("0.045, 0.06, 0.075, 0.09", \
                        "0.075, 0.1, 0.125, 0.15", \
                        "0.105, 0.14, 0.175, 0.21", \
                        "0.135, 0.18, 0.225, 0.27");
                }
                cell_fall ("delay_grid") {
                    values ("0.081, 0.108, 0.135, 0.162", \
                        "0.135, 0.18, 0.225, 0.27", \
                        "0.189, 0.252, 0.315, 0.378", \
                        "0.243, 0.324, 0.405, 0.486");
                }
                fall_transition ("delay_grid") {
                    values ("0.027, 0.036, 0.045, 0.054", \
                        "0.045, 0.06, 0.075, 0.09", \
                        "0.063, 0.084, 0.105, 0.126", \
                        "0.081, 0.108, 0.135, 0.162");
                }
            }
        }
        pin (S) {
            direction : output;
            function : "((A ^ B) | CIN)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_grid") {
                    values ("0.1485, 0.198, 0.2475, 0.297", \
                        "0.2475, 0.33, 0.4125, 0.495", \
                        "0.3465, 0.462, 0.5775, 0.693", \
                        "0.4455, 0.594, 0.7425, 0.891");
                }
                rise_transition ("delay_grid") {
                    values ("0.03825, 0.051, 0.06375, 0.0765", \
                        "0.06375, 0.085, 0.10625, 0.1275", \
                        "0.08925, 0.119, 0.14875, 0.1785", \
                        "0.11475, 0.153, 0.19125, 0.2295");
                }
                cell_fall ("delay_grid") {
                    values ("0.135, 0.18, 0.225, 0.27", \
                        "0.225, 0.3, 0.375, 0.45", \
                        "0.315, 0.42, 0.525, 0.63", \
                        "0.405, 0.54, 0.675, 0.81");
                }
                fall_transition ("delay_grid") {
                    values ("0.0315, 0.042, 0.0525, 0.063", \
                        "0.0525, 0.07, 0.0875, 0.105", \
                        "0.0735, 0.098, 0.1225, 0.147", \
                        "0.0945, 0.126, 0.1575, 0.189");
                }
            }
        }
    }
}
