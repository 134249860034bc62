/* daslice_lsbuf_lh with a cell_fall row one value short */
library ("daslice__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 0.8;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map (VDD, 1.8);
    voltage_map (VDDL, 1.2);
    voltage_map (VSS, 0);
    lu_table_template ("delay_grid") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2, 0.8");
        index_2 ("0.001, 0.005, 0.012, 0.03");
    }
    power_lut_template ("energy_grid") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2, 0.8");
        index_2 ("0.001, 0.005, 0.012, 0.03");
    }
    power_lut_template ("energy_slew") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.05, 0.2, 0.8");
    }
    cell ("daslice_lsbuf_lh") {
        area : 28.152;
        is_level_shifter : true;
        level_shifter_type : LH;
        input_voltage_range (1.08, 1.2);
        output_voltage_range (1.6, 1.8);
        pg_pin (VDDL) {
            pg_type : primary_power;
            voltage_name : "VDDL";
        }
        pg_pin (VDD) {
            pg_type : primary_power;
            voltage_name : "VDD";
        }
        pg_pin (VSS) {
            pg_type : primary_ground;
            voltage_name : "VSS";
        }
        leakage_power () {
            when : "!A";
            value : 0.126443;
        }
        leakage_power () {
            when : "A";
            value : 0.103777;
        }
        cell_leakage_power : 0.11511;
        pin (A) {
            direction : input;
            related_power_pin : "VDDL";
            related_ground_pin : "VSS";
            capacitance : 0.00308368;
            rise_capacitance : 0.0030874;
            fall_capacitance : 0.00307996;
            max_transition : 0.8;
            level_shifter_data_pin : true;
        }
        pin (X) {
            direction : output;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            function : "(A)";
            power_down_function : "(!VDDL+!VDD+VSS)";
            max_capacitance : 0.03;
            internal_power () {
                related_pin : "A";
                rise_power ("energy_grid") {
                    values ("0.0459244, 0.0461065, 0.0462064, 0.046329", \
                        "0.0458353, 0.0460133, 0.0460963, 0.0462373", \
                        "0.0456093, 0.0457112, 0.0458972, 0.0459743", \
                        "0.0453105, 0.0453661, 0.0451037, 0.044748");
                }
                fall_power ("energy_grid") {
                    values ("0.0543737, 0.0545314, 0.0546214, 0.0546715", \
                        "0.0542758, 0.0544373, 0.0545292, 0.0545789", \
                        "0.0540895, 0.0542465, 0.0543334, 0.0543865", \
                        "0.0555318, 0.0556878, 0.0557734, 0.0558246");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_grid") {
                    values ("0.361801, 0.417706, 0.51028, 0.745336", \
                        "0.382428, 0.438336, 0.530892, 0.765958", \
                        "0.464938, 0.520945, 0.613528, 0.848595", \
                        "0.784561, 0.840534, 0.933134, 1.16855");
                }
                rise_transition ("delay_grid") {
                    values ("0.0515108, 0.124449, 0.25765, 0.605418", \
                        "0.0518109, 0.124618, 0.257753, 0.604733", \
                        "0.0519538, 0.124877, 0.258273, 0.605014", \
                        "0.0519687, 0.124895, 0.259073, 0.610318");
                }
                cell_fall ("delay_grid") {
                    values ("0.403449, 0.440712, 0.487645, 0.587448", \
                        "0.423387, 0.460571, 0.507539", \
                        "0.503406, 0.540666, 0.587602, 0.687425", \
                        "0.830987, 0.86826, 0.915204, 1.01504");
                }
                fall_transition ("delay_grid") {
                    values ("0.0390194, 0.067727, 0.111534, 0.224073", \
                        "0.0387764, 0.0675165, 0.111546, 0.224146", \
                        "0.039006, 0.0677952, 0.111528, 0.224236", \
                        "0.0391302, 0.0678776, 0.111586, 0.224257");
                }
            }
        }
    }
}
