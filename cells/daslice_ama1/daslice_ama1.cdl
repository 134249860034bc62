* Approximate mirror adder AMA1 (Gupta et al.): COUT = A CIN + B, S = (A xnor B) CIN
.SUBCKT daslice_ama1 A B CIN COUT S VDD VSS
*.PININFO A:I B:I CIN:I COUT:O S:O VDD:B VSS:B

* CARRY, COUTB = NOT (A CIN + B)
XMN1 COUTB CIN n1 VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN2 n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN3 COUTB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 COUTB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMP1 COUTB A p1 VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP2 COUTB CIN p1 VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP3 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP10 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15

* CARRY INVERTER
XMN4 COUT COUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMP4 COUT COUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15

* SUM, SUMB = NOT (CIN (A B + COUTB))
XMN5 SUMB CIN n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 n2 COUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 n2 A n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 n3 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 SUMB CIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP6 SUMB COUTB p2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP7 p2 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP8 p2 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15

* SUM INVERTER
XMN9 S SUMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP9 S SUMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS daslice_ama1
