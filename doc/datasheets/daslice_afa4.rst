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
A     input      met3   y = 1.02, x 0.00 to 4.50 (left edge)             5.31
B     input      met3   y = 1.70, x 0.00 to 4.02 (left edge)             5.77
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
A to COUT  tt_025C_1v80  164.5 / 135.5  125.1 / 54.0     7.91 / 20.11   0.176
A to COUT  ss_100C_1v60  243.4 / 198.0  176.0 / 86.7     6.79 / 16.16   0.186
A to COUT  tt_025C_1v20  313.5 / 340.0  304.6 / 118.5    2.71 / 9.95    0.078
A to COUT  ss_100C_1v08  457.5 / 542.3  436.7 / 235.6    2.52 / 8.25    0.156
B to COUT  tt_025C_1v80  169.0 / 140.9  125.1 / 53.9     7.19 / 22.46   0.166
B to COUT  ss_100C_1v60  253.2 / 203.3  176.1 / 86.5     6.26 / 18.04   0.197
B to COUT  tt_025C_1v20  316.3 / 371.2  304.7 / 120.8    2.35 / 11.62   0.148
B to COUT  ss_100C_1v08  465.1 / 578.8  436.2 / 238.7    2.20 / 9.53    0.196
A to S     tt_025C_1v80  232.9 / 240.3  72.7 / 65.6      11.96 / 15.61  0.031
A to S     ss_100C_1v60  357.2 / 379.4  103.3 / 105.9    9.90 / 12.69   0.059
A to S     tt_025C_1v20  551.2 / 557.0  164.1 / 145.7    5.12 / 7.23    0.010
A to S     ss_100C_1v08  898.9 / 921.5  230.1 / 283.0    4.43 / 5.98    0.025
B to S     tt_025C_1v80  222.6 / 244.9  72.4 / 65.5      13.70 / 16.40  0.091
B to S     ss_100C_1v60  333.2 / 388.2  103.0 / 105.3    11.28 / 13.30  0.142
B to S     tt_025C_1v20  562.3 / 566.7  163.7 / 145.6    5.83 / 7.47    0.008
B to S     ss_100C_1v08  883.4 / 941.0  228.9 / 282.9    5.00 / 6.21    0.061
CIN to S   tt_025C_1v80  148.6 / 212.0  72.3 / 65.6      12.96 / 22.28  0.299
CIN to S   ss_100C_1v60  229.2 / 309.6  103.2 / 105.5    11.09 / 18.02  0.260
CIN to S   tt_025C_1v20  312.0 / 588.6  168.8 / 145.4    5.62 / 9.15    0.470
CIN to S   ss_100C_1v08  564.1 / 903.4  252.8 / 283.1    5.02 / 7.61    0.376
=========  ============  =============  ===============  =============  ========

**Leakage and balance.** Leakage states are given as A B CIN. An output's mismatch is taken between its
slowest rise and slowest fall over the arcs above. Signoff's slices bench measures it the same way on
the extracted cell (runs at e81715d).

============  ==================  =====================  =============  ==========  =============  ==========
Corner        Least leakage (nW)  Greatest leakage (nW)  COUT mismatch  S mismatch  COUT, signoff  S, signoff
============  ==================  =====================  =============  ==========  =============  ==========
tt_025C_1v80  0.0299 (011)        0.999 (110)            0.166          0.049       0.177          0.089
ss_100C_1v60  0.412 (011)         6.1 (110)              0.197          0.080       -              -
tt_025C_1v20  0.00968 (011)       0.0718 (000)           0.148          0.045       0.141          0.016
ss_100C_1v08  0.163 (011)         0.828 (000)            0.196          0.045       -              -
============  ==================  =====================  =============  ==========  =============  ==========

**Layout.** ``make datasheets`` renders build/datasheets/daslice_afa4.png from
build/gds/daslice_afa4.gds, and the picture is not committed.
