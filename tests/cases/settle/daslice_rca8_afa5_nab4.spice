* port list of a dual-supply column, split over continuation lines as an extractor writes it
.subckt daslice_rca8_afa5_nab4 A[0] A[1] A[2] A[3] A[4] A[5] A[6] A[7]
+ B[0] B[1] B[2] B[3] B[4] B[5] B[6] B[7] CIN ISO COUT
+ S[0] S[1] S[2] S[3] S[4] S[5] S[6] S[7] VDD VDDL VSS
.ends daslice_rca8_afa5_nab4
