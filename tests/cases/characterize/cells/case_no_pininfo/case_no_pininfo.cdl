* Subcircuit without a PININFO line
.SUBCKT case_no_pininfo A Y VDD VSS
.ENDS case_no_pininfo
