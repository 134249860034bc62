* Buffer for the measurement cases
.SUBCKT case_buf A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS case_buf
