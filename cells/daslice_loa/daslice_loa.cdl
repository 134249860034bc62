* Lower-part OR adder slice: S = A + B, COUT = A B
.SUBCKT daslice_loa A B COUT S VDD VSS
*.PININFO A:I B:I COUT:O S:O VDD:B VSS:B

* NAND2
XMN1 X A n1 VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMP1 X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMP2 X B VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* CARRY INVERTER
XMN3 COUT X VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP3 COUT X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* NOR2
XMN4 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMN5 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMP4 Y A p1 VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP5 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15

* SUM INVERTER
XMN6 S Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP6 S Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS daslice_loa
