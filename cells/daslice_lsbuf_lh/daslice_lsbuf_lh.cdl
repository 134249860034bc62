* Level shifter from VDDL to VDD: X = A
.SUBCKT daslice_lsbuf_lh A X VDDL VDD VSS
*.PININFO A:I X:O VDDL:B VDD:B VSS:B

* INPUT BUFFER ON VDDL
XMN1 AN A VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP1 AN A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMN2 AD AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP2 AD AN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.26 l=0.15

* PULL-DOWNS, THREE FINGERS EACH
XMN3A QN AD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN3B QN AD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN3C QN AD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN4A Q AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN4B Q AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN4C Q AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15

* LATCH ON VDD, NFET KEEPERS HOLD IT WITH VDDL AT 0 V
XMP5 QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN5 QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 Q QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN6 Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* OUTPUT INVERTER
XMN7 X QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 X QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS daslice_lsbuf_lh
