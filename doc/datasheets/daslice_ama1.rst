.. Written by python -m daslice.datasheet pages (make datasheets) from the committed views; do not edit.

daslice_ama1
============

Approximate mirror adder AMA1 for the low bits of a column, on VDDL or VDD. Its schematic holds 20
transistors, against 20 in Table 3 of the approximate arithmetic paper. The cell is 8.28 x 3.40 um, and
signoff gives its area as 28.2 um2. No cell of the kit does the same job, so none is compared with it.

**Function.** COUT = (A & CIN) | B and S = !(A ^ B) & CIN, as the Liberty and the Verilog model give it.
The truth table is evaluated from the function, and each pin is drawn on the edge where the LEF places
it::

       +-COUT-----------+         A B CIN | COUT S     A B CIN | COUT S
       |  daslice_ama1  |- S      --------+-------     --------+-------
    B -|    VDD, VSS    |         0 0  0  |  0   0     1 0  0  |  0   0
    A -|                |         0 0  1  |  0   1     1 0  1  |  1   0
       +-CIN------------+         0 1  0  |  1   0     1 1  0  |  1   0
                                  0 1  1  |  1   0     1 1  1  |  1   1

====  =========  =====  ===============================================  ======================
Pin   Direction  Layer  Place (um)                                       Cap, tt_025C_1v80 (fF)
====  =========  =====  ===============================================  ======================
A     input      met3   y = 1.02, x 0.00 to 4.98 (left edge)             6.03
B     input      met3   y = 1.70, x 0.00 to 5.46 (left edge)             9.73
CIN   input      met2   x = 1.15, y 0.00 to 0.54 (bottom edge)           5.39
COUT  output     met2   x = 1.15, y 2.39 to 3.40 (top edge)              -
S     output     met3   y = 2.38, x 7.57 to 8.28 (right edge)            -
VDD   power      met1   y = 3.09, x 0.00 to 8.28 (left and right edges)  -
VSS   ground     met1   y = 0.31, x 0.00 to 8.28 (left and right edges)  -
====  =========  =====  ===============================================  ======================

**Timing.** Each arc of the Liberty at 50 ps input slew and 5 fF load, output rise / fall, with its
internal energy and ``|tr - tf| / max(tr, tf)``. The 1v20 and 1v08 corners hold the slice on VDDL with A
and B at the swing of VDD.

===========  ============  ===============  ===============  =============  ========
Arc          Corner        Delay (ps)       Transition (ps)  Energy (fJ)    Mismatch
===========  ============  ===============  ===============  =============  ========
A to COUT    tt_025C_1v80  150.4 / 125.4    78.3 / 39.5      10.32 / 21.35  0.166
A to COUT    ss_100C_1v60  227.9 / 174.5    108.7 / 58.5     8.43 / 17.22   0.234
A to COUT    tt_025C_1v20  307.9 / 345.0    181.2 / 89.1     3.84 / 9.92    0.107
A to COUT    ss_100C_1v08  493.5 / 491.0    246.0 / 145.8    3.25 / 8.18    0.005
B to COUT    tt_025C_1v80  116.4 / 140.6    73.8 / 39.6      7.77 / 37.43   0.172
B to COUT    ss_100C_1v60  165.9 / 196.5    99.8 / 58.5      7.15 / 30.20   0.156
B to COUT    tt_025C_1v20  195.1 / 388.7    176.8 / 89.7     2.05 / 17.89   0.498
B to COUT    ss_100C_1v08  269.0 / 554.5    234.8 / 146.5    2.30 / 14.84   0.515
CIN to COUT  tt_025C_1v80  148.5 / 118.5    78.2 / 39.2      21.63 / 30.51  0.202
CIN to COUT  ss_100C_1v60  222.9 / 165.8    108.4 / 57.9     16.04 / 24.60  0.256
CIN to COUT  tt_025C_1v20  317.2 / 320.8    181.0 / 89.1     7.15 / 13.19   0.011
CIN to COUT  ss_100C_1v08  497.4 / 460.7    246.2 / 144.9    5.61 / 10.88   0.074
A to S       tt_025C_1v80  259.0 / 272.9    134.3 / 53.4     13.28 / 17.90  0.051
A to S       ss_100C_1v60  392.7 / 415.3    194.5 / 79.0     10.96 / 14.52  0.055
A to S       tt_025C_1v20  705.0 / 647.2    319.5 / 119.3    5.49 / 7.86    0.082
A to S       ss_100C_1v08  1145.7 / 1021.5  464.2 / 199.1    4.73 / 6.41    0.108
B to S       tt_025C_1v80  276.1 / 220.8    134.4 / 53.4     11.89 / 21.00  0.200
B to S       ss_100C_1v60  415.2 / 328.1    194.5 / 78.7     10.02 / 16.85  0.210
B to S       tt_025C_1v20  756.4 / 569.2    320.1 / 119.1    4.89 / 9.49    0.248
B to S       ss_100C_1v08  1223.8 / 828.8   464.9 / 199.3    4.38 / 7.84    0.323
CIN to S     tt_025C_1v80  214.9 / 130.4    134.4 / 53.8     3.43 / 19.49   0.393
CIN to S     ss_100C_1v60  349.6 / 190.7    194.5 / 83.6     3.15 / 15.75   0.455
CIN to S     tt_025C_1v20  450.0 / 330.2    319.1 / 132.4    1.64 / 8.22    0.266
CIN to S     ss_100C_1v08  771.6 / 546.1    466.1 / 260.9    1.57 / 6.72    0.292
===========  ============  ===============  ===============  =============  ========

**Leakage and balance.** Leakage states are given as A B CIN. An output's mismatch is taken between its
slowest rise and slowest fall over the arcs above. Signoff's slices bench measures it the same way on
the extracted cell (runs at e81715d).

============  ==================  =====================  =============  ==========  =============  ==========
Corner        Least leakage (nW)  Greatest leakage (nW)  COUT mismatch  S mismatch  COUT, signoff  S, signoff
============  ==================  =====================  =============  ==========  =============  ==========
tt_025C_1v80  0.324 (000)         1.21 (101)             0.065          0.012       0.073          0.001
ss_100C_1v60  2.11 (000)          6.07 (101)             0.138          0.000       -              -
tt_025C_1v20  0.00801 (011)       0.0922 (101)           0.184          0.144       0.179          0.123
ss_100C_1v08  0.104 (010)         0.966 (101)            0.103          0.165       -              -
============  ==================  =====================  =============  ==========  =============  ==========

**Layout.** ``make datasheets`` renders build/datasheets/daslice_ama1.png from
build/gds/daslice_ama1.gds, and the picture is not committed.
