* Exact mirror adder slice
.SUBCKT daslice_cma A B CIN COUT S VDD VSS
*.PININFO A:I B:I CIN:I COUT:O S:O VDD:B VSS:B

* CARRY, N SIDE
XMN1 COUTB A n1 VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN3 COUTB CIN n2 VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN4 n2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN5 n2 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15

* CARRY, P SIDE
XMP1 COUTB A p1 VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP3 COUTB CIN p2 VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP4 p2 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP5 p2 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15

* SUM, N SIDE
XMN6 SUMB COUTB n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 n3 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 n3 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 n3 CIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 SUMB CIN n4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 n4 B n5 VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMN12 n5 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.50 l=0.15

* SUM, P SIDE
XMP6 SUMB COUTB p3 VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMP7 p3 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMP8 p3 B VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMP9 p3 CIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMP10 SUMB CIN p4 VDD sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
XMP11 p4 B p5 VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP12 p5 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15

* OUTPUT INVERTERS
XMN13 COUT COUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMP13 COUT COUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.30 l=0.15
XMN14 S SUMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP14 S SUMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.70 l=0.15
.ENDS daslice_cma
