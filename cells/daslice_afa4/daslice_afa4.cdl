* Approximate full adder AFA4: S = (A xor B) + CIN, COUT = A B
.SUBCKT daslice_afa4 A B CIN COUT S VDD VSS
*.PININFO A:I B:I CIN:I COUT:O S:O VDD:B VSS:B

* NAND2
XMN1 COUTB A n1 VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMP1 COUTB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XMP2 COUTB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.80 l=0.15

* CARRY INVERTER
XMN3 COUT COUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 COUT COUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* SUM GATE
XMN4 SUMB CIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 n2 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 SUMB COUTB n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 p1 CIN VDD VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP5 SUMB A p2 VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP6 p2 B p1 VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP7 SUMB COUTB p1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* SUM INVERTER
XMN8 S SUMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 S SUMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS daslice_afa4
