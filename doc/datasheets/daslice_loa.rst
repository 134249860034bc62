.. Written by python -m daslice.datasheet pages (make datasheets) from the committed views; do not edit.

daslice_loa
===========

Lower-part OR adder for the low bits of a column, on VDDL or VDD. It ignores the carry and has no CIN
pin. Its schematic holds 12 transistors, against 12 in Table 3 of the approximate arithmetic paper. The
cell is 5.52 x 3.40 um, and signoff gives its area as 18.8 um2. No cell of the kit does the same job, so
none is compared with it.

**Function.** COUT = A & B and S = A | B, as the Liberty and the Verilog model give it. The truth table
is evaluated from the function, and each pin is drawn on the edge where the LEF places it::

       +-COUT----------+         A B | COUT S
       |  daslice_loa  |- S      ----+-------
    B -|    VDD, VSS   |         0 0 |  0   0
    A -|               |         0 1 |  0   1
       +---------------+         1 0 |  0   1
                                 1 1 |  1   1

====  =========  =====  ===============================================  ======================
Pin   Direction  Layer  Place (um)                                       Cap, tt_025C_1v80 (fF)
====  =========  =====  ===============================================  ======================
A     input      met3   y = 1.02, x 0.00 to 5.08 (left edge)             5.13
B     input      met3   y = 1.70, x 0.00 to 4.60 (left edge)             5.69
COUT  output     met2   x = 1.15, y 2.39 to 3.40 (top edge)              -
S     output     met3   y = 2.38, x 3.24 to 5.52 (right edge)            -
VDD   power      met1   y = 3.09, x 0.00 to 5.52 (left and right edges)  -
VSS   ground     met1   y = 0.31, x 0.00 to 5.52 (left and right edges)  -
====  =========  =====  ===============================================  ======================

**Timing.** Each arc of the Liberty at 50 ps input slew and 5 fF load, output rise / fall, with its
internal energy and ``|tr - tf| / max(tr, tf)``. The 1v20 and 1v08 corners hold the slice on VDDL with A
and B at the swing of VDD.

=========  ============  =============  ===============  =============  ========
Arc        Corner        Delay (ps)     Transition (ps)  Energy (fJ)    Mismatch
=========  ============  =============  ===============  =============  ========
A to COUT  tt_025C_1v80  147.7 / 116.3  125.4 / 43.9     3.57 / 16.85   0.213
A to COUT  ss_100C_1v60  214.5 / 165.3  175.8 / 66.3     3.19 / 13.70   0.229
A to COUT  tt_025C_1v20  302.2 / 290.3  308.4 / 96.1     0.83 / 8.55    0.039
A to COUT  ss_100C_1v08  438.7 / 442.6  442.1 / 165.9    0.89 / 7.11    0.009
B to COUT  tt_025C_1v80  152.3 / 134.3  125.2 / 44.9     1.42 / 21.71   0.119
B to COUT  ss_100C_1v60  224.3 / 190.2  175.6 / 67.6     1.55 / 17.45   0.152
B to COUT  tt_025C_1v20  306.2 / 365.6  307.8 / 101.9    -0.10 / 11.40  0.162
B to COUT  ss_100C_1v08  447.4 / 547.4  441.4 / 172.1    0.08 / 9.38    0.183
A to S     tt_025C_1v80  149.3 / 122.2  130.4 / 48.5     3.95 / 18.56   0.181
A to S     ss_100C_1v60  214.1 / 173.6  182.5 / 73.1     3.61 / 14.87   0.189
A to S     tt_025C_1v20  306.4 / 339.7  321.2 / 109.4    1.25 / 9.30    0.098
A to S     ss_100C_1v08  442.1 / 499.0  460.1 / 183.6    1.30 / 7.62    0.114
B to S     tt_025C_1v80  157.9 / 137.3  130.9 / 48.5     4.64 / 21.21   0.130
B to S     ss_100C_1v60  228.9 / 194.1  183.4 / 73.2     4.23 / 17.06   0.152
B to S     tt_025C_1v20  308.5 / 374.2  321.8 / 109.5    1.13 / 10.36   0.176
B to S     ss_100C_1v08  447.2 / 546.2  461.9 / 183.3    1.24 / 8.56    0.181
=========  ============  =============  ===============  =============  ========

**Leakage and balance.** Leakage states are given as A B. An output's mismatch is taken between its
slowest rise and slowest fall over the arcs above. Signoff's slices bench measures it the same way on
the extracted cell (runs at e81715d).

============  ==================  =====================  =============  ==========  =============  ==========
Corner        Least leakage (nW)  Greatest leakage (nW)  COUT mismatch  S mismatch  COUT, signoff  S, signoff
============  ==================  =====================  =============  ==========  =============  ==========
tt_025C_1v80  0.0457 (00)         0.536 (10)             0.119          0.130       0.131          0.137
ss_100C_1v60  0.395 (00)          3.03 (10)              0.152          0.152       -              -
tt_025C_1v20  0.00147 (11)        0.0152 (00)            0.162          0.176       0.159          0.166
ss_100C_1v08  0.00964 (11)        0.196 (00)             0.183          0.181       -              -
============  ==================  =====================  =============  ==========  =============  ==========

**Layout.** ``make datasheets`` renders build/datasheets/daslice_loa.png from build/gds/daslice_loa.gds,
and the picture is not committed.
