* Approximate full adder AFA6: COUT = A (B + CIN), S = (A xor B) + CIN
.SUBCKT daslice_afa6 A B CIN COUT S VDD VSS
*.PININFO A:I B:I CIN:I COUT:O S:O VDD:B VSS:B

* CARRY, COUTB = not (A (B + CIN))
XMN1 COUTB A n1 VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.51 l=0.15
XMN3 n1 CIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.51 l=0.15
XMP1 COUTB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.51 l=0.15
XMP2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.47 l=0.15
XMP3 COUTB CIN p1 VDD sky130_fd_pr__pfet_01v8 w=1.47 l=0.15

* SUM, SUMB = not (CIN + (A + B) COUTB)
XMN4 SUMB CIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
XMN5 SUMB COUTB n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 n2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 n2 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 p2 CIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.51 l=0.15
XMP5 SUMB COUTB p2 VDD sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XMP6 SUMB A p3 VDD sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XMP7 p3 B p2 VDD sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* OUTPUT INVERTERS
XMN8 COUT COUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMP8 COUT COUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN9 S SUMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP9 S SUMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
.ENDS daslice_afa6
