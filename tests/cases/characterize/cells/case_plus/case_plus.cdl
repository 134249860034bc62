* Assign with an arithmetic operator
.SUBCKT case_plus A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS case_plus
