* 8-bit ripple-carry adder daslice_rca8_afa4_nab4. Written by python -m daslice.column from the cells' schematics in cells/; do not edit.
.SUBCKT daslice_rca8_afa4_nab4 A[0] A[1] A[2] A[3] A[4] A[5] A[6] A[7] B[0] B[1] B[2] B[3] B[4] B[5] B[6] B[7] CIN ISO COUT S[0] S[1] S[2] S[3] S[4] S[5] S[6] S[7] VDD VDDL VSS
*.PININFO A[0]:I A[1]:I A[2]:I A[3]:I A[4]:I A[5]:I A[6]:I A[7]:I B[0]:I B[1]:I B[2]:I B[3]:I B[4]:I B[5]:I B[6]:I B[7]:I CIN:I ISO:I COUT:O S[0]:O S[1]:O S[2]:O S[3]:O S[4]:O S[5]:O S[6]:O S[7]:O VDD:B VDDL:B VSS:B

* ROW 0, BIT 0
Xbit0 A[0] B[0] CIN c0 s0 VDDL VSS daslice_afa4
Xls_s0 s0 s0_shifted VDDL VDD VSS daslice_lsbuf_lh
Xiso_s0 s0_shifted ISO S[0] VDD VSS daslice_iso0

* ROW 1, BIT 1
Xbit1 A[1] B[1] c0 c1 s1 VDDL VSS daslice_afa4
Xls_s1 s1 s1_shifted VDDL VDD VSS daslice_lsbuf_lh
Xiso_s1 s1_shifted ISO S[1] VDD VSS daslice_iso0

* ROW 2, BIT 2
Xbit2 A[2] B[2] c1 c2 s2 VDDL VSS daslice_afa4
Xls_s2 s2 s2_shifted VDDL VDD VSS daslice_lsbuf_lh
Xiso_s2 s2_shifted ISO S[2] VDD VSS daslice_iso0

* ROW 3, BIT 3
Xbit3 A[3] B[3] c2 c3 s3 VDDL VSS daslice_afa4
Xls_s3 s3 s3_shifted VDDL VDD VSS daslice_lsbuf_lh
Xiso_s3 s3_shifted ISO S[3] VDD VSS daslice_iso0

* ROW 4, BOUNDARY
Xfill4 VDDL VSS daslice_decap_16
Xls_c3 c3 c3_shifted VDDL VDD VSS daslice_lsbuf_lh
Xiso_c3 c3_shifted ISO c3_isolated VDD VSS daslice_iso0

* ROW 5, BIT 4
Xbit4 A[4] B[4] c3_isolated c4 S[4] VDD VSS daslice_cma
Xfill5 VDD VSS daslice_decap_22

* ROW 6, BIT 5
Xbit5 A[5] B[5] c4 c5 S[5] VDD VSS daslice_cma
Xfill6 VDD VSS daslice_decap_22

* ROW 7, BIT 6
Xbit6 A[6] B[6] c5 c6 S[6] VDD VSS daslice_cma
Xfill7 VDD VSS daslice_decap_22

* ROW 8, BIT 7
Xbit7 A[7] B[7] c6 COUT S[7] VDD VSS daslice_cma
Xfill8 VDD VSS daslice_decap_22
.ENDS daslice_rca8_afa4_nab4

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

* Decoupling, 16 width steps
.SUBCKT daslice_decap_16 VDD VSS
*.PININFO VDD:B VSS:B
XMN1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN4 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN5 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN6 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN7 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN8 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN9 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN10 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN11 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN12 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
.ENDS daslice_decap_16

* Decoupling, 22 width steps
.SUBCKT daslice_decap_22 VDD VSS
*.PININFO VDD:B VSS:B
XMN1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN4 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN5 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN6 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN7 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN8 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN9 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN10 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN11 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN12 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN13 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN14 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN15 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN16 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN17 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XMN18 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
.ENDS daslice_decap_22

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
