* XOR and AND of two inputs, for the side-state cases
.SUBCKT case_xa A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
.ENDS case_xa
