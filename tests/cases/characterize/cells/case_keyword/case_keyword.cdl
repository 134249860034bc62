* Assign written with a Python keyword
.SUBCKT case_keyword A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
.ENDS case_keyword
