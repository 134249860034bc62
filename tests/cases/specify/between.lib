/* the bench point lies between grid values; ISO to X cell_rise has its own index */
library ("specify_between") {
    lu_table_template ("coarse_grid") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.07");
        index_2 ("0.003, 0.008");
    }
    cell ("daslice_iso0") {
        pin (A) {
            direction : input;
        }
        pin (ISO) {
            direction : input;
        }
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("coarse_grid") {
                    values ("0.100, 0.200", "0.300, 0.500");
                }
                cell_fall ("coarse_grid") {
                    values ("0.080, 0.180", "0.120, 0.420");
                }
            }
            timing () {
                related_pin : "ISO";
                timing_sense : negative_unate;
                cell_rise ("coarse_grid") {
                    index_1 ("0.05, 0.1");
                    index_2 ("0.001, 0.011");
                    values ("0.090, 0.140", "0.120, 0.170");
                }
                cell_fall ("coarse_grid") {
                    values ("0.050, 0.100", "0.070, 0.120");
                }
            }
        }
    }
}
