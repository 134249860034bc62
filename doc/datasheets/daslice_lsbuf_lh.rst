.. Written by python -m daslice.datasheet pages (make datasheets) from the committed views; do not edit.

daslice_lsbuf_lh
================

Level shifter from the swing of VDDL to that of VDD. Each latch pfet has a pfet in series, gated with
its branch's pull-down, so the pull-downs hardly fight the latch, and the latch holds X while VDDL is
off. Its schematic holds 14 transistors, and the approximate arithmetic paper gives no count for this
cell. The cell is 8.74 x 3.40 um, and signoff gives its area as 29.7 um2. It is compared with
sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 below.

**Function.** X = A, as the Liberty and the Verilog model give it. The truth table is evaluated from the
function, and each pin is drawn on the edge where the LEF places it::

       +--------------------+         A | X
    A -|  daslice_lsbuf_lh  |- X      --+--
       |   VDDL, VDD, VSS   |         0 | 0
       +--------------------+         1 | 1

====  =========  =====  ===============================================  ======================
Pin   Direction  Layer  Place (um)                                       Cap, tt_025C_1v80 (fF)
====  =========  =====  ===============================================  ======================
A     input      met3   y = 2.38, x 0.00 to 1.50 (left edge)             3.50
X     output     met3   y = 2.38, x 7.88 to 8.74 (right edge)            -
VDDL  power      met1   y = 3.09, x 0.00 to 2.65 (left edge)             -
VDD   power      met1   y = 3.09, x 3.92 to 8.74 (right edge)            -
VSS   ground     met1   y = 0.31, x 0.00 to 8.74 (left and right edges)  -
====  =========  =====  ===============================================  ======================

**Timing.** Each arc of the Liberty at 50 ps input slew and 5 fF load, output rise / fall, with its
internal energy and ``|tr - tf| / max(tr, tf)``.

======  ============  =============  ===============  =============  ========
Arc     Corner        Delay (ps)     Transition (ps)  Energy (fJ)    Mismatch
======  ============  =============  ===============  =============  ========
A to X  tt_025C_1v80  436.8 / 457.2  123.7 / 72.4     24.43 / 31.18  0.045
A to X  ss_100C_1v60  688.5 / 703.6  176.8 / 114.6    20.09 / 25.37  0.021
======  ============  =============  ===============  =============  ========

**Leakage and balance.** Leakage states are given as A. An output's mismatch is taken between its
slowest rise and slowest fall over the arcs above.

============  ==================  =====================  ==========
Corner        Least leakage (nW)  Greatest leakage (nW)  X mismatch
============  ==================  =====================  ==========
tt_025C_1v80  0.0941 (0)          0.189 (1)              0.045
ss_100C_1v60  0.987 (0)           1.79 (1)               0.021
============  ==================  =====================  ==========

**Kit.** Signoff's boundary bench runs the extracted cell beside the kit's at tt_025C_1v80 unless a
figure names its corner (runs at e81715d). The kit cells are those of sky130_fd_sc_hd.

=================================  ======================  =============================
Figure                             daslice_lsbuf_lh        lpflow_lsbuf_lh_isowell_tap_1
=================================  ======================  =============================
A to X rise / fall (ps)            426.0 / 447.7           251.8 / 477.1
Mismatch                           0.048                   0.472
Energy per rise and fall (fJ)      71.9                    135.8
Of it from VDD / VDDL (fJ)         55.3 / 16.6             126.1 / 9.7
Static current (nA)                0.796 (ss_100C_1v60)    0.0161
X distance from its rail (V)       4.8e-07 (ss_100C_1v60)  4.6e-09
VDD current after VDDL falls (nA)  0.595 (ss_100C_1v60)    0.018
=================================  ======================  =============================

**Layout.** ``make datasheets`` renders build/datasheets/daslice_lsbuf_lh.png from
build/gds/daslice_lsbuf_lh.gds, and the picture is not committed.
