* Isolation cell: X = A and not ISO
.SUBCKT daslice_iso0 A ISO X VDD VSS
*.PININFO A:I ISO:I X:O VDD:B VSS:B

* INVERTER
XMN1 AN A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 AN A VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15

* NOR2, AN IN TWO FINGERS
XMN2 X ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 X AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 X AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 p1 ISO VDD VDD sky130_fd_pr__pfet_01v8 w=1.56 l=0.15
XMP3 X AN p1 VDD sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
XMP4 X AN p1 VDD sky130_fd_pr__pfet_01v8 w=0.94 l=0.15
.ENDS daslice_iso0
