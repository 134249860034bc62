.. Written by python -m daslice.datasheet pages (make datasheets) from the committed views; do not edit.

daslice_cma
===========

Exact mirror full adder for the high bits of a column. Its schematic holds 28 transistors, against 28 in
Table 3 of the approximate arithmetic paper. The cell is 10.12 x 3.40 um, and signoff gives its area as
34.4 um2. It is compared with sky130_fd_sc_hd__fa_1 below.

**Function.** COUT = (A & B) | (A & CIN) | (B & CIN) and S = A ^ B ^ CIN, as the Liberty and the Verilog
model give it. The truth table is evaluated from the function, and each pin is drawn on the edge where
the LEF places it::

       +-COUT----------+         A B CIN | COUT S     A B CIN | COUT S
       |  daslice_cma  |- S      --------+-------     --------+-------
    B -|    VDD, VSS   |         0 0  0  |  0   0     1 0  0  |  0   1
    A -|               |         0 0  1  |  0   1     1 0  1  |  1   0
       +-CIN-----------+         0 1  0  |  0   1     1 1  0  |  1   0
                                 0 1  1  |  1   0     1 1  1  |  1   1

====  =========  =====  ================================================  ======================
Pin   Direction  Layer  Place (um)                                        Cap, tt_025C_1v80 (fF)
====  =========  =====  ================================================  ======================
A     input      met3   y = 1.02, x 0.00 to 7.78 (left edge)              12.57
B     input      met3   y = 1.70, x 0.00 to 8.26 (left edge)              12.19
CIN   input      met2   x = 1.15, y 0.00 to 0.54 (bottom edge)            8.03
COUT  output     met2   x = 1.15, y 2.39 to 3.40 (top edge)               -
S     output     met3   y = 2.38, x 9.40 to 10.12 (right edge)            -
VDD   power      met1   y = 3.09, x 0.00 to 10.12 (left and right edges)  -
VSS   ground     met1   y = 0.31, x 0.00 to 10.12 (left and right edges)  -
====  =========  =====  ================================================  ======================

**Timing.** Each arc of the Liberty at 50 ps input slew and 5 fF load, output rise / fall, with its
internal energy and ``|tr - tf| / max(tr, tf)``.

===========  ============  =============  ===============  =============  ========
Arc          Corner        Delay (ps)     Transition (ps)  Energy (fJ)    Mismatch
===========  ============  =============  ===============  =============  ========
A to COUT    tt_025C_1v80  154.7 / 171.8  55.7 / 51.1      8.77 / 29.23   0.099
A to COUT    ss_100C_1v60  239.1 / 241.2  79.3 / 75.7      7.53 / 23.58   0.009
B to COUT    tt_025C_1v80  150.1 / 178.8  54.5 / 46.6      9.46 / 30.83   0.160
B to COUT    ss_100C_1v60  232.9 / 250.1  77.4 / 68.2      8.10 / 24.84   0.069
CIN to COUT  tt_025C_1v80  142.6 / 157.0  56.4 / 53.1      12.54 / 25.36  0.092
CIN to COUT  ss_100C_1v60  217.7 / 222.1  80.8 / 78.4      10.37 / 20.58  0.020
A to S       tt_025C_1v80  310.8 / 300.7  88.2 / 74.1      13.73 / 23.29  0.033
A to S       ss_100C_1v60  476.8 / 476.9  126.1 / 112.1    11.50 / 18.85  0.000
B to S       tt_025C_1v80  322.2 / 320.6  89.5 / 72.2      13.29 / 22.53  0.005
B to S       ss_100C_1v60  492.0 / 488.2  127.9 / 109.4    11.10 / 18.16  0.008
CIN to S     tt_025C_1v80  305.3 / 313.1  88.6 / 68.0      14.91 / 19.82  0.025
CIN to S     ss_100C_1v60  471.6 / 475.2  126.3 / 103.2    12.34 / 16.13  0.008
===========  ============  =============  ===============  =============  ========

**Leakage and balance.** Leakage states are given as A B CIN. An output's mismatch is taken between its
slowest rise and slowest fall over the arcs above. Signoff's slices bench measures it the same way on
the extracted cell (runs at e81715d).

============  ==================  =====================  =============  ==========  =============  ==========
Corner        Least leakage (nW)  Greatest leakage (nW)  COUT mismatch  S mismatch  COUT, signoff  S, signoff
============  ==================  =====================  =============  ==========  =============  ==========
tt_025C_1v80  0.259 (111)         1.44 (101)             0.135          0.005       0.134          0.009
ss_100C_1v60  3.1 (111)           7.56 (101)             0.044          0.008       -              -
============  ==================  =====================  =============  ==========  =============  ==========

**Kit.** Signoff's boundary bench runs the extracted cell beside the kit's at tt_025C_1v80 unless a
figure names its corner (runs at e81715d). The kit cells are those of sky130_fd_sc_hd.

============================  =============  =============
Figure                        daslice_cma    fa_1
============================  =============  =============
COUT delay rise / fall (ps)   148.3 / 171.2  187.0 / 461.3
COUT slew rise / fall (ps)    55.8 / 52.2    79.7 / 91.0
COUT mismatch                 0.134          0.595
S delay rise / fall (ps)      315.0 / 312.2  601.0 / 505.2
S slew rise / fall (ps)       87.8 / 71.5    81.7 / 97.0
S mismatch                    0.009          0.159
Energy per input change (fJ)  39.8           32.8
============================  =============  =============

**Layout.** ``make datasheets`` renders build/datasheets/daslice_cma.png from build/gds/daslice_cma.gds,
and the picture is not committed.
