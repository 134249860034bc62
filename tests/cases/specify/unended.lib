library ("specify_unended") {
    lu_table_template ("delay_grid") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell ("daslice_unended") {
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("delay_grid") {
                    values ("0.08, 0.16", "0.14, 0.23");
                }
                cell_fall ("delay_grid") {
                    values ("0.07, 0.15", "0.13, 0.22");
                }
            }
        }
    }
}
