.. Written by python -m daslice.datasheet pages (make datasheets) from the committed views; do not edit.

daslice_afa5
============

Approximate full adder AFA5 for the low bits of a column, on VDDL or VDD. It ignores the carry and has
no CIN pin. Its schematic holds 8 transistors, against 6 in Table 3 of the approximate arithmetic paper.
The cell is 4.14 x 3.40 um, and signoff gives its area as 14.1 um2. No cell of the kit does the same
job, so none is compared with it.

**Function.** COUT = A & B and S = !(A & B), as the Liberty and the Verilog model give it. The truth
table is evaluated from the function, and each pin is drawn on the edge where the LEF places it::

       +--COUT----------+         A B | COUT S
       |  daslice_afa5  |- S      ----+-------
    B -|    VDD, VSS    |         0 0 |  0   1
    A -|                |         0 1 |  0   1
       +----------------+         1 0 |  0   1
                                  1 1 |  1   0

====  =========  =====  ===============================================  ======================
Pin   Direction  Layer  Place (um)                                       Cap, tt_025C_1v80 (fF)
====  =========  =====  ===============================================  ======================
A     input      met3   y = 1.02, x 0.00 to 2.62 (left edge)             2.22
B     input      met3   y = 1.70, x 0.00 to 2.14 (left edge)             2.52
COUT  output     met2   x = 1.15, y 2.39 to 3.40 (top edge)              -
S     output     met3   y = 2.38, x 3.42 to 4.14 (right edge)            -
VDD   power      met1   y = 3.09, x 0.00 to 4.14 (left and right edges)  -
VSS   ground     met1   y = 0.31, x 0.00 to 4.14 (left and right edges)  -
====  =========  =====  ===============================================  ======================

**Timing.** Each arc of the Liberty at 50 ps input slew and 5 fF load, output rise / fall, with its
internal energy and ``|tr - tf| / max(tr, tf)``. The 1v20 and 1v08 corners hold the slice on VDDL with A
and B at the swing of VDD.

=========  ============  ===============  ===============  ============  ========
Arc        Corner        Delay (ps)       Transition (ps)  Energy (fJ)   Mismatch
=========  ============  ===============  ===============  ============  ========
A to COUT  tt_025C_1v80  184.0 / 138.9    178.4 / 54.7     6.49 / 10.32  0.245
A to COUT  ss_100C_1v60  266.8 / 201.1    244.2 / 82.3     5.28 / 8.36   0.246
A to COUT  tt_025C_1v20  381.3 / 354.6    412.8 / 119.0    2.75 / 4.78   0.070
A to COUT  ss_100C_1v08  551.6 / 555.7    581.8 / 204.3    2.29 / 3.98   0.007
B to COUT  tt_025C_1v80  190.1 / 160.9    178.4 / 55.7     6.51 / 11.84  0.154
B to COUT  ss_100C_1v60  279.0 / 232.1    244.2 / 83.6     5.30 / 9.58   0.168
B to COUT  tt_025C_1v20  389.7 / 446.6    412.8 / 125.5    2.79 / 5.80   0.127
B to COUT  ss_100C_1v08  567.9 / 688.6    581.8 / 212.0    2.33 / 4.81   0.175
A to S     tt_025C_1v80  259.3 / 262.9    126.1 / 64.2     10.32 / 6.49  0.014
A to S     ss_100C_1v60  378.0 / 400.7    177.4 / 94.9     8.36 / 5.28   0.057
A to S     tt_025C_1v20  679.6 / 670.1    309.6 / 144.2    4.78 / 2.75   0.014
A to S     ss_100C_1v08  1050.4 / 1045.6  445.8 / 237.1    3.98 / 2.29   0.005
B to S     tt_025C_1v80  281.6 / 269.0    126.1 / 64.2     11.84 / 6.51  0.045
B to S     ss_100C_1v60  409.3 / 412.9    177.5 / 95.1     9.58 / 5.30   0.009
B to S     tt_025C_1v20  773.7 / 678.6    309.6 / 144.3    5.80 / 2.79   0.123
B to S     ss_100C_1v08  1186.2 / 1061.8  446.2 / 237.1    4.81 / 2.33   0.105
=========  ============  ===============  ===============  ============  ========

**Leakage and balance.** Leakage states are given as A B. An output's mismatch is taken between its
slowest rise and slowest fall over the arcs above. Signoff's slices bench measures it the same way on
the extracted cell (runs at e81715d).

============  ==================  =====================  =============  ==========  =============  ==========
Corner        Least leakage (nW)  Greatest leakage (nW)  COUT mismatch  S mismatch  COUT, signoff  S, signoff
============  ==================  =====================  =============  ==========  =============  ==========
tt_025C_1v80  0.0229 (00)         0.0683 (11)            0.154          0.045       0.163          0.043
ss_100C_1v60  0.204 (00)          0.585 (11)             0.168          0.009       -              -
tt_025C_1v20  0.00761 (00)        0.00843 (11)           0.127          0.123       0.126          0.122
ss_100C_1v08  0.101 (11)          0.104 (10)             0.175          0.105       -              -
============  ==================  =====================  =============  ==========  =============  ==========

**Layout.** ``make datasheets`` renders build/datasheets/daslice_afa5.png from
build/gds/daslice_afa5.gds, and the picture is not committed.
