.. Written by python -m daslice.golden --write; tests/test_6_golden.py checks that it is current.

=============================
Error metrics of the adders
=============================

Every figure here is computed by ``daslice/golden.py`` by exhaustive enumeration from the CS
columns of Table 1 of the approximate arithmetic paper, which the model holds as data and
checks against equations 1 to 3 and Table 2 before use. The 1-bit figures run over the eight
rows of each truth table, the 8-bit figures over all 65,536 operand pairs of the ripple-carry
adder with CIN = 0 and the approximate adder in its NAB low bits. NMED is the mean error
distance over the greatest exact result (3 for one bit, 510 for eight). Where the exact result
is 0 and the approximate one is not, the relative error distance is taken as 1, the paper's
convention. WCE is the worst-case error distance and MSE the mean squared error distance.
The file is written by ``python -m daslice.golden --write``, and ``make test`` fails when it
differs from what the model computes.

One-bit adders
==============

Our figure comes first and the paper's follows it. Where the two differ by more than the
paper's rounding, the last column says so.

===== =================== ============= ============= ============= === ===== =======
Adder CS, rows 000 to 111 ER            MRED          NMED          WCE MSE   Differs
===== =================== ============= ============= ============= === ===== =======
AMA1  0001101000101011    0.250 / 0.250 0.250 / 0.250 0.083 / 0.083 1   0.250 -
AMA2  0101011001101010    0.250 / 0.250 0.167 / 0.167 0.083 / 0.083 1   0.250 -
AMA3  0101101001101010    0.375 / 0.375 0.292 / 0.292 0.125 / 0.125 1   0.375 -
VAFA  0001011001100110    0.250 / 0.250 0.104 / 0.104 0.083 / 0.083 1   0.250 -
NFAx  0110011001101111    0.375 / 0.375 0.312 / 0.312 0.125 / 0.125 1   0.375 -
TGA2  0001101010101011    0.250 / 0.250 0.250 / 0.250 0.083 / 0.083 1   0.250 -
LOA   0000010101011111    0.500 / 0.500 0.312 / 0.312 0.167 / 0.125 1   0.500 NMED
AFA1  0101010101101010    0.375 / 0.375 0.229 / 0.229 0.125 / 0.125 1   0.375 -
AFA2  0000011101111111    0.500 / 0.500 0.312 / 0.312 0.167 / 0.167 1   0.500 -
AFA3  0000010101111111    0.500 / 0.500 0.312 / 0.312 0.167 / 0.167 1   0.500 -
AFA4  0001010101011011    0.250 / 0.250 0.125 / 0.125 0.083 / 0.083 1   0.250 -
AFA5  0101010101011010    0.500 / 0.500 0.292 / 0.292 0.167 / 0.167 1   0.500 -
AFA6  0001010101111011    0.250 / 0.250 0.125 / 0.125 0.083 / 0.083 1   0.250 -
===== =================== ============= ============= ============= === ===== =======

- The paper's LOA NMED of 0.125 does not follow from its own LOA column. The column has four
  wrong rows (001, 011, 101, 110), each one unit off, so the mean error distance is 4 / 8 and
  NMED is 0.5 / 3 = 0.167, as for AFA2 and AFA3, whose columns err in the same four rows by
  the same amounts and for which the paper prints 0.167.
- Table 2 in the text copy prints the NFAx sum as not (not (A B)) Cin, which disagrees with the
  NFAx column in rows 000 and 110. The model reads the outer bar over the whole product,
  not ((not (A B)) Cin), which agrees with all eight rows; the conversion of the paper to text
  lost the extent of the bar.

Eight-bit ripple-carry adders
=============================

===== === ====== ========= ========= === ======
Adder NAB ER     MRED      NMED      WCE MSE
===== === ====== ========= ========= === ======
AMA1  1   0.5000 2.754e-03 9.804e-04 1   0.500
AMA1  2   0.6250 4.833e-03 1.716e-03 3   1.500
AMA1  3   0.6875 7.796e-03 2.757e-03 7   4.500
AMA1  4   0.7344 1.362e-02 4.795e-03 15  15.500
AMA2  1   0.2500 1.401e-03 4.902e-04 1   0.250
AMA2  2   0.4375 4.207e-03 1.471e-03 3   1.500
AMA2  3   0.5781 9.752e-03 3.370e-03 7   6.750
AMA2  4   0.6836 2.096e-02 7.093e-03 15  28.000
AMA3  1   0.5000 2.778e-03 9.804e-04 1   0.500
AMA3  2   0.6875 6.243e-03 2.206e-03 3   2.250
AMA3  3   0.7969 1.255e-02 4.412e-03 7   8.875
AMA3  4   0.8672 2.522e-02 8.762e-03 15  34.938
VAFA  1   0.2500 1.350e-03 4.902e-04 1   0.250
VAFA  2   0.4375 4.008e-03 1.471e-03 3   1.500
VAFA  3   0.5781 9.189e-03 3.431e-03 7   7.000
VAFA  4   0.6836 1.913e-02 7.353e-03 15  30.000
NFAx  1   0.5000 2.751e-03 9.804e-04 1   0.500
NFAx  2   0.7500 7.600e-03 2.696e-03 3   3.000
NFAx  3   0.8750 1.645e-02 5.760e-03 7   13.125
NFAx  4   0.9375 3.322e-02 1.134e-02 15  51.562
TGA2  1   0.5000 2.754e-03 9.804e-04 1   0.500
TGA2  2   0.6250 4.150e-03 1.471e-03 2   1.000
TGA2  3   0.6875 6.949e-03 2.451e-03 5   3.500
TGA2  4   0.7344 1.258e-02 4.412e-03 10  13.000
LOA   1   0.2500 1.350e-03 4.902e-04 1   0.250
LOA   2   0.4375 3.351e-03 1.225e-03 2   1.000
LOA   3   0.5781 7.279e-03 2.696e-03 4   4.000
LOA   4   0.6836 1.489e-02 5.637e-03 8   16.000
AFA1  1   0.2500 1.401e-03 4.902e-04 1   0.250
AFA1  2   0.5000 4.880e-03 1.716e-03 3   1.750
AFA1  3   0.6719 1.160e-02 4.044e-03 7   8.125
AFA1  4   0.7852 2.490e-02 8.532e-03 15  33.938
AFA2  1   0.2500 1.350e-03 4.902e-04 1   0.250
AFA2  2   0.4375 4.698e-03 1.716e-03 3   2.000
AFA2  3   0.5781 1.161e-02 4.289e-03 7   10.500
AFA2  4   0.6836 2.516e-02 9.498e-03 15  47.500
AFA3  1   0.2500 1.350e-03 4.902e-04 1   0.250
AFA3  2   0.4375 4.024e-03 1.471e-03 3   1.500
AFA3  3   0.5781 8.940e-03 3.309e-03 7   6.500
AFA3  4   0.6836 1.821e-02 6.893e-03 15  26.250
AFA4  1   0.0000 0.000e+00 0.000e+00 0   0.000
AFA4  2   0.1250 1.346e-03 4.902e-04 2   0.500
AFA4  3   0.2500 3.992e-03 1.471e-03 4   2.500
AFA4  4   0.3594 9.135e-03 3.431e-03 10  11.000
AFA5  1   0.2500 1.401e-03 4.902e-04 1   0.250
AFA5  2   0.5625 5.553e-03 1.961e-03 3   2.000
AFA5  3   0.7344 1.277e-02 4.473e-03 7   9.000
AFA5  4   0.8398 2.691e-02 9.268e-03 15  37.000
AFA6  1   0.0000 0.000e+00 0.000e+00 0   0.000
AFA6  2   0.1250 1.346e-03 4.902e-04 2   0.500
AFA6  3   0.2500 4.327e-03 1.593e-03 6   3.000
AFA6  4   0.3594 1.005e-02 3.768e-03 14  13.500
===== === ====== ========= ========= === ======

The paper gives its 8-bit error figures as plots (Figs. 3 to 5), except in three places that
can be compared with ours:

- Section 4.2 states that AFA4 and AFA6 are exact at NAB 1, because their columns are exact
  whenever CIN = 0. Ours: ER, MRED and NMED are 0 for both.
- Table 6 gives PAN and PAM, the products of average PDP, area and NMED or MRED. Their ratio
  is MRED / NMED for each adder and NAB, free of PDP and area.
- At NAB 4, Table 5 gives the PDP and transistor count of each adder, so Table 6 gives NMED and
  MRED themselves, with PDP read in fJ. Read in aJ, as the table heads the column, NMED would
  come out 1,000 times larger, above 1.

===== ================ =========== =========== =========== ===================== =====================
Adder MRED/NMED, NAB 1 NAB 2       NAB 3       NAB 4       NMED, NAB 4           MRED, NAB 4
===== ================ =========== =========== =========== ===================== =====================
AMA1  2.81 / 2.81      2.82 / 2.82 2.83 / 2.83 2.84 / 2.84 4.795e-03 / 4.790e-03 1.362e-02 / 1.361e-02
AMA2  2.86 / 2.83      2.86 / 2.85 2.89 / 2.89 2.96 / 2.95 7.093e-03 / 7.108e-03 2.096e-02 / 2.099e-02
AMA3  2.83 / 2.82      2.83 / 2.82 2.85 / 2.84 2.88 / 2.88 8.762e-03 / 8.788e-03 2.522e-02 / 2.529e-02
VAFA  2.75 / 2.76      2.73 / 2.72 2.68 / 2.68 2.60 / 2.60 7.353e-03 / 7.353e-03 1.913e-02 / 1.912e-02
NFAx  2.81 / 2.79      2.82 / 2.81 2.86 / 2.85 2.93 / 2.93 1.134e-02 / 1.138e-02 3.322e-02 / 3.334e-02
TGA2  2.81 / 2.81      2.82 / 2.82 2.84 / 2.84 2.85 / 2.85 4.412e-03 / 4.395e-03 1.258e-02 / 1.254e-02
LOA   2.75 / 2.75      2.73 / 2.73 2.70 / 2.70 2.64 / 2.64 5.637e-03 / 5.655e-03 1.489e-02 / 1.494e-02
AFA1  2.86 / 2.83      2.84 / 2.84 2.87 / 2.86 2.92 / 2.92 8.532e-03 / 8.500e-03 2.490e-02 / 2.479e-02
AFA2  2.75 / 2.76      2.74 / 2.74 2.71 / 2.71 2.65 / 2.65 9.498e-03 / 9.473e-03 2.516e-02 / 2.510e-02
AFA3  2.75 / 2.75      2.74 / 2.74 2.70 / 2.70 2.64 / 2.64 6.893e-03 / 6.903e-03 1.821e-02 / 1.824e-02
AFA4  - / -            2.75 / 2.74 2.71 / 2.71 2.66 / 2.66 3.431e-03 / 3.436e-03 9.135e-03 / 9.146e-03
AFA5  2.86 / 2.82      2.83 / 2.82 2.85 / 2.85 2.90 / 2.90 9.268e-03 / 9.305e-03 2.691e-02 / 2.701e-02
AFA6  - / -            2.75 / 2.74 2.72 / 2.72 2.67 / 2.67 3.768e-03 / 3.760e-03 1.005e-02 / 1.002e-02
===== ================ =========== =========== =========== ===================== =====================

Each cell gives ours first and the paper's second. The ratios differ by 0.035 at most
and the NAB 4 figures by 0.4% at most, about what the paper's rounding to two or
three digits allows.

Isolated mode
=============

With ISO high a dual-supply column gives 0 on its NAB low sums and a carry of 0 into bit NAB,
so its upper bits add A and B exactly above the low bits. The figures do not depend on the
approximate kind.

=== ====== ========= ========= === =======
NAB ER     MRED      NMED      WCE MSE
=== ====== ========= ========= === =======
1   0.7500 5.454e-03 1.961e-03 2   1.500
2   0.9375 1.625e-02 5.882e-03 6   11.500
3   0.9844 3.748e-02 1.373e-02 14  59.500
4   0.9961 7.885e-02 2.941e-02 30  267.500
=== ====== ========= ========= === =======
