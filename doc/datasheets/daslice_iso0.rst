.. Written by python -m daslice.datasheet pages (make datasheets) from the committed views; do not edit.

daslice_iso0
============

Isolation cell on VDD. X follows A while ISO is low and is held at 0 while ISO is high. Its schematic
holds 8 transistors, and the approximate arithmetic paper gives no count for this cell. The cell is 4.14
x 3.40 um, and signoff gives its area as 14.1 um2. It is compared with
sky130_fd_sc_hd__lpflow_inputiso0p_1 and sky130_fd_sc_hd__lpflow_isobufsrc_1 below.

**Function.** X = A & !ISO, as the Liberty and the Verilog model give it. The truth table is evaluated
from the function, and each pin is drawn on the edge where the LEF places it::

       +-------ISO------+         A ISO | X
    A -|  daslice_iso0  |- X      ------+--
       |    VDD, VSS    |         0  0  | 0
       +-------ISO------+         0  1  | 0
                                  1  0  | 1
                                  1  1  | 0

===  =========  =====  ===============================================  ======================
Pin  Direction  Layer  Place (um)                                       Cap, tt_025C_1v80 (fF)
===  =========  =====  ===============================================  ======================
A    input      met3   y = 2.38, x 0.00 to 1.66 (left edge)             2.46
ISO  input      met2   x = 2.17, y 0.00 to 3.40 (top and bottom edges)  3.30
X    output     met3   y = 2.38, x 2.92 to 4.14 (right edge)            -
VDD  power      met1   y = 3.09, x 0.00 to 4.14 (left and right edges)  -
VSS  ground     met1   y = 0.31, x 0.00 to 4.14 (left and right edges)  -
===  =========  =====  ===============================================  ======================

**Timing.** Each arc of the Liberty at 50 ps input slew and 5 fF load, output rise / fall, with its
internal energy and ``|tr - tf| / max(tr, tf)``.

========  ============  =============  ===============  =============  ========
Arc       Corner        Delay (ps)     Transition (ps)  Energy (fJ)    Mismatch
========  ============  =============  ===============  =============  ========
A to X    tt_025C_1v80  124.1 / 127.0  81.7 / 39.3      14.28 / 18.37  0.022
A to X    ss_100C_1v60  179.1 / 184.5  110.3 / 62.0     11.80 / 14.72  0.029
ISO to X  tt_025C_1v80  95.4 / 84.1    81.7 / 68.7      17.05 / 2.87   0.119
ISO to X  ss_100C_1v60  124.3 / 134.2  109.5 / 118.8    13.92 / 2.87   0.074
========  ============  =============  ===============  =============  ========

**Leakage and balance.** Leakage states are given as A ISO. An output's mismatch is taken between its
slowest rise and slowest fall over the arcs above.

============  ==================  =====================  ==========
Corner        Least leakage (nW)  Greatest leakage (nW)  X mismatch
============  ==================  =====================  ==========
tt_025C_1v80  0.00968 (01)        0.92 (00)              0.022
ss_100C_1v60  0.226 (01)          5.07 (00)              0.029
============  ==================  =====================  ==========

**Kit.** Signoff's boundary bench runs the extracted cell beside the kit's at tt_025C_1v80 unless a
figure names its corner (runs at e81715d). The kit cells are those of sky130_fd_sc_hd.

=================================  =============  ===================  ==================
Figure                             daslice_iso0   lpflow_inputiso0p_1  lpflow_isobufsrc_1
=================================  =============  ===================  ==================
A to X rise / fall (ps)            116.8 / 119.6  132.9 / 160.1        159.6 / 139.6
A to X mismatch                    0.023          0.169                0.126
ISO (SLEEP) to X rise / fall (ps)  86.8 / 77.1    211.7 / 171.8        143.1 / 41.1
ISO (SLEEP) to X mismatch          0.111          0.188                0.712
Worse of the two                   0.111          0.188                0.712
=================================  =============  ===================  ==================

**Layout.** ``make datasheets`` renders build/datasheets/daslice_iso0.png from
build/gds/daslice_iso0.gds, and the picture is not committed.
