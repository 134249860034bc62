* Approximate full adder AFA5: S = not (A B), COUT = A B
.SUBCKT daslice_afa5 A B COUT S VDD VSS
*.PININFO A:I B:I COUT:O S:O VDD:B VSS:B

* NAND2
XMN1 X A n1 VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP1 X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 X B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* CARRY INVERTER
XMN3 COUT X VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP3 COUT X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* SUM INVERTER
XMN4 S COUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP4 S COUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS daslice_afa5
