* a netlist without the column
.subckt daslice_rca8_exact_copy A B
.ends daslice_rca8_exact_copy
