* an inverter on VDDL driving an inverter on VDD
.subckt two_inverters A X VDDL VDD VSS
X0 an A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.5 l=0.15
X1 an A VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X2 X an VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.5 l=0.15
X3 X an VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
Cw0 A an 1e-16
.ends two_inverters
