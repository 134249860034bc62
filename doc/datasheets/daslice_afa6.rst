.. Written by python -m daslice.datasheet pages (make datasheets) from the committed views; do not edit.

daslice_afa6
============

Approximate full adder AFA6 for the low bits of a column, on VDDL or VDD. Its schematic holds 18
transistors, against 19 in Table 3 of the approximate arithmetic paper. The cell is 8.28 x 3.40 um, and
signoff gives its area as 28.2 um2. No cell of the kit does the same job, so none is compared with it.

**Function.** COUT = A & (B | CIN) and S = (A ^ B) | CIN, as the Liberty and the Verilog model give it.
The truth table is evaluated from the function, and each pin is drawn on the edge where the LEF places
it::

       +-COUT-----------+         A B CIN | COUT S     A B CIN | COUT S
       |  daslice_afa6  |- S      --------+-------     --------+-------
    B -|    VDD, VSS    |         0 0  0  |  0   0     1 0  0  |  0   1
    A -|                |         0 0  1  |  0   1     1 0  1  |  1   1
       +-CIN------------+         0 1  0  |  0   1     1 1  0  |  1   0
                                  0 1  1  |  0   1     1 1  1  |  1   1

====  =========  =====  ===============================================  ======================
Pin   Direction  Layer  Place (um)                                       Cap, tt_025C_1v80 (fF)
====  =========  =====  ===============================================  ======================
A     input      met3   y = 1.02, x 0.00 to 5.28 (left edge)             5.17
B     input      met3   y = 1.70, x 0.00 to 5.96 (left edge)             6.02
CIN   input      met2   x = 1.15, y 0.00 to 0.54 (bottom edge)           5.89
COUT  output     met2   x = 1.15, y 2.39 to 3.40 (top edge)              -
S     output     met3   y = 2.38, x 7.44 to 8.28 (right edge)            -
VDD   power      met1   y = 3.09, x 0.00 to 8.28 (left and right edges)  -
VSS   ground     met1   y = 0.31, x 0.00 to 8.28 (left and right edges)  -
====  =========  =====  ===============================================  ======================

**Timing.** Each arc of the Liberty at 50 ps input slew and 5 fF load, output rise / fall, with its
internal energy and ``|tr - tf| / max(tr, tf)``. The 1v20 and 1v08 corners hold the slice on VDDL with A
and B at the swing of VDD.

===========  ============  ===============  ===============  =============  ========
Arc          Corner        Delay (ps)       Transition (ps)  Energy (fJ)    Mismatch
===========  ============  ===============  ===============  =============  ========
A to COUT    tt_025C_1v80  194.9 / 181.2    106.4 / 60.7     11.51 / 21.77  0.070
A to COUT    ss_100C_1v60  299.8 / 266.6    150.7 / 89.7     9.69 / 17.44   0.111
A to COUT    tt_025C_1v20  361.8 / 511.8    245.4 / 150.7    4.51 / 10.49   0.293
A to COUT    ss_100C_1v08  579.4 / 807.9    345.9 / 241.6    4.01 / 8.64    0.283
B to COUT    tt_025C_1v80  209.3 / 167.3    106.2 / 45.2     11.66 / 23.49  0.201
B to COUT    ss_100C_1v60  325.8 / 233.0    150.7 / 65.5     9.76 / 18.88   0.285
B to COUT    tt_025C_1v20  315.8 / 520.3    245.5 / 111.4    4.75 / 11.44   0.393
B to COUT    ss_100C_1v08  467.8 / 725.4    340.5 / 171.7    4.16 / 9.44    0.355
CIN to COUT  tt_025C_1v80  192.9 / 149.4    103.5 / 44.1     11.84 / 33.57  0.225
CIN to COUT  ss_100C_1v60  296.4 / 209.6    145.6 / 64.3     10.22 / 26.90  0.293
CIN to COUT  tt_025C_1v20  411.2 / 466.2    244.1 / 106.5    5.48 / 15.37   0.118
CIN to COUT  ss_100C_1v08  667.5 / 653.6    343.2 / 165.6    4.90 / 12.66   0.021
A to S       tt_025C_1v80  334.9 / 323.6    83.1 / 73.4      14.88 / 18.03  0.034
A to S       ss_100C_1v60  522.7 / 503.2    118.6 / 108.4    12.17 / 14.68  0.037
A to S       tt_025C_1v20  861.2 / 843.0    187.8 / 174.1    6.50 / 8.21    0.021
A to S       ss_100C_1v08  1435.0 / 1202.5  264.7 / 282.5    5.54 / 6.86    0.162
B to S       tt_025C_1v80  290.1 / 337.1    81.3 / 73.5      14.73 / 19.33  0.140
B to S       ss_100C_1v60  434.6 / 526.7    115.7 / 108.2    12.02 / 15.76  0.175
B to S       tt_025C_1v20  810.9 / 962.6    184.3 / 173.8    6.34 / 8.83    0.158
B to S       ss_100C_1v08  1236.8 / 1375.4  259.1 / 281.1    5.38 / 7.39    0.101
CIN to S     tt_025C_1v80  116.1 / 341.9    75.1 / 73.4      8.96 / 24.88   0.660
CIN to S     ss_100C_1v60  163.5 / 494.6    103.3 / 108.2    7.78 / 20.17   0.669
CIN to S     tt_025C_1v20  256.0 / 1022.9   179.8 / 174.1    3.87 / 10.46   0.750
CIN to S     ss_100C_1v08  384.3 / 1452.0   248.7 / 280.6    3.50 / 8.68    0.735
===========  ============  ===============  ===============  =============  ========

**Leakage and balance.** Leakage states are given as A B CIN. An output's mismatch is taken between its
slowest rise and slowest fall over the arcs above. Signoff's slices bench measures it the same way on
the extracted cell (runs at e81715d).

============  ==================  =====================  =============  ==========  =============  ==========
Corner        Least leakage (nW)  Greatest leakage (nW)  COUT mismatch  S mismatch  COUT, signoff  S, signoff
============  ==================  =====================  =============  ==========  =============  ==========
tt_025C_1v80  0.115 (011)         0.703 (101)            0.134          0.020       0.140          0.024
ss_100C_1v60  1.09 (011)          4.25 (110)             0.182          0.008       -              -
tt_025C_1v20  0.0148 (111)        0.0975 (101)           0.210          0.158       0.211          0.144
ss_100C_1v08  0.227 (111)         1.08 (101)             0.174          0.012       -              -
============  ==================  =====================  =============  ==========  =============  ==========

**Layout.** ``make datasheets`` renders build/datasheets/daslice_afa6.png from
build/gds/daslice_afa6.gds, and the picture is not committed.
