* Assign that names a net which is not an input
.SUBCKT case_stray A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS case_stray
