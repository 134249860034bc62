.. Written by python -m daslice.datasheet pages (make datasheets) from the committed views; do not edit.

daslice_afa4
============

Approximate full adder AFA4 for the low bits of a column, on VDDL or VDD. Its schematic holds 16
transistors, against 17 in Table 3 of the approximate arithmetic paper. The cell is 7.36 x 3.40 um, and
signoff gives its area as 25.0 um2. No cell of the kit does the same job, so none is compared with it.

**Function.** COUT = A & B and S = (A ^ B) | CIN, as the Liberty and the Verilog model give it. The
truth table is evaluated from the function, and each pin is drawn on the edge where the LEF places it::

       +-COUT-----------+         A B CIN | COUT S     A B CIN | COUT S
       |  daslice_afa4  |- S      --------+-------     --------+-------
    B -|    VDD, VSS    |         0 0  0  |  0   0     1 0  0  |  0   1
    A -|                |         0 0  1  |  0   1     1 0  1  |  0   1
       +-CIN------------+         0 1  0  |  0   1     1 1  0  |  1   0
                                  0 1  1  |  0   1     1 1  1  |  1   1

====  =========  =====  ===============================================  ======================
Pin   Direction  Layer  Place (um)                                       Cap, tt_025C_1v80 (fF)
====  =========  =====  ===============================================  ======================
A     input      met3   y = 1.02, x 0.00 to 4.50 (left edge)             6.12
B     input      met3   y = 1.70, x 0.00 to 4.02 (left edge)             6.49
CIN   input      met2   x = 1.15, y 0.00 to 0.54 (bottom edge)           3.71
COUT  output     met2   x = 1.15, y 2.39 to 3.40 (top edge)              -
S     output     met3   y = 2.38, x 6.54 to 7.36 (right edge)            -
VDD   power      met1   y = 3.09, x 0.00 to 7.36 (left and right edges)  -
VSS   ground     met1   y = 0.31, x 0.00 to 7.36 (left and right edges)  -
====  =========  =====  ===============================================  ======================

**Timing.** Each arc of the Liberty at 50 ps input slew and 5 fF load, output rise / fall, with its
internal energy and ``|tr - tf| / max(tr, tf)``. The 1v20 and 1v08 corners hold the slice on VDDL with A
and B at the swing of VDD.

=========  ============  =============  ===============  =============  ========
Arc        Corner        Delay (ps)     Transition (ps)  Energy (fJ)    Mismatch
=========  ============  =============  ===============  =============  ========
A to COUT  tt_025C_1v80  132.7 / 92.6   70.4 / 34.3      9.34 / 23.84   0.302
A to COUT  ss_100C_1v60  196.6 / 126.0  96.9 / 51.6      8.17 / 19.14   0.359
A to COUT  tt_025C_1v20  207.2 / 223.4  160.6 / 75.3     3.32 / 11.77   0.073
A to COUT  ss_100C_1v08  292.3 / 324.2  212.0 / 128.6    3.15 / 9.72    0.098
B to COUT  tt_025C_1v80  137.1 / 98.6   70.4 / 34.9      8.76 / 26.08   0.281
B to COUT  ss_100C_1v60  205.9 / 133.6  96.5 / 52.4      7.72 / 20.92   0.351
B to COUT  tt_025C_1v20  209.9 / 249.9  160.7 / 78.0     3.02 / 13.35   0.160
B to COUT  ss_100C_1v08  299.6 / 357.8  212.0 / 132.1    2.88 / 10.94   0.163
A to S     tt_025C_1v80  197.8 / 253.4  72.3 / 65.9      11.84 / 17.39  0.219
A to S     ss_100C_1v60  303.0 / 402.7  102.4 / 106.0    9.81 / 14.16   0.248
A to S     tt_025C_1v20  451.3 / 570.2  163.0 / 145.5    5.01 / 8.12    0.208
A to S     ss_100C_1v08  742.5 / 945.3  228.6 / 282.5    4.35 / 6.73    0.215
B to S     tt_025C_1v80  192.2 / 257.5  72.5 / 65.6      13.76 / 18.07  0.254
B to S     ss_100C_1v60  298.8 / 410.7  102.8 / 105.8    11.33 / 14.70  0.272
B to S     tt_025C_1v20  465.0 / 578.7  163.1 / 145.5    5.80 / 8.31    0.197
B to S     ss_100C_1v08  739.8 / 963.1  227.8 / 282.5    4.98 / 6.92    0.232
CIN to S   tt_025C_1v80  148.8 / 212.1  72.4 / 65.6      13.01 / 22.25  0.298
CIN to S   ss_100C_1v60  229.5 / 309.6  103.1 / 105.5    11.12 / 18.00  0.259
CIN to S   tt_025C_1v20  312.4 / 588.6  168.4 / 145.4    5.63 / 9.14    0.469
CIN to S   ss_100C_1v08  564.8 / 903.5  252.6 / 282.9    5.03 / 7.61    0.375
=========  ============  =============  ===============  =============  ========

**Leakage and balance.** Leakage states are given as A B CIN. An output's mismatch is taken between its
slowest rise and slowest fall over the arcs above. Signoff's slices bench measures it the same way on
the extracted cell (runs at f450b7f).

============  ==================  =====================  =============  ==========  =============  ==========
Corner        Least leakage (nW)  Greatest leakage (nW)  COUT mismatch  S mismatch  COUT, signoff  S, signoff
============  ==================  =====================  =============  ==========  =============  ==========
tt_025C_1v80  0.387 (011)         1.56 (110)             0.281          0.232       0.177          0.089
ss_100C_1v60  2.45 (011)          8.1 (110)              0.351          0.262       -              -
tt_025C_1v20  0.0393 (111)        0.128 (000)            0.160          0.210       0.141          0.016
ss_100C_1v08  0.538 (111)         1.46 (000)             0.163          0.229       -              -
============  ==================  =====================  =============  ==========  =============  ==========

**Layout.** ``make datasheets`` renders build/datasheets/daslice_afa4.png from
build/gds/daslice_afa4.gds, and the picture is not committed.
