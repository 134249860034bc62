* port list of the exact column
.SUBCKT daslice_rca8_exact A[0] A[1] A[2] A[3] A[4] A[5] A[6] A[7] B[0] B[1] B[2] B[3] B[4] B[5] B[6] B[7] CIN COUT S[0] S[1] S[2] S[3] S[4] S[5] S[6] S[7] VDD VSS
*.PININFO A[0]:I
.ENDS daslice_rca8_exact
