* Approximate full adder AFA5: S = not (A B), COUT = A B
.SUBCKT daslice_afa5 A B COUT S VDD VSS
*.PININFO A:I B:I COUT:O S:O VDD:B VSS:B

* NAND2
XMN1 S A x VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN2 x B VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP1 S A VDD VDD sky130_fd_pr__pfet_01v8 w=0.70 l=0.15
XMP2 S B VDD VDD sky130_fd_pr__pfet_01v8 w=0.70 l=0.15

* INVERTER
XMN3 COUT S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 COUT S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS daslice_afa5
