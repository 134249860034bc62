* Level shifter from VDDL to VDD: X = A
.SUBCKT daslice_lsbuf_lh A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B

* INPUT BUFFER ON VDDL
XMN1 AN A VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMP1 AN A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.40 l=0.15
XMN2 AD AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 AD AN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.70 l=0.15

* LATCH ON VDD
* Each branch's pull-up is a series pfet, gated with the branch's pull-down by a VDDL-swing signal,
* under the cross-coupled pfet. The nfet keepers hold the latch with VDDL at 0 V.
XMN3 QN AD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS5 P1 AD VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMP5 QN Q P1 VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMN5 QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Q AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS6 P2 AN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP6 Q QN P2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN6 Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* OUTPUT INVERTER
XMN7 X QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 X QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS daslice_lsbuf_lh
