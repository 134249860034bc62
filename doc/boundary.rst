==============
Boundary cells
==============

Every output of the low domain leaves a column through daslice_lsbuf_lh,
which brings it from the swing of VDDL to that of VDD, and daslice_iso0, which
clamps it to 0 while ISO is high. We compare both with the kit's cells that do
the same jobs, and the exact slice daslice_cma with sky130_fd_sc_hd__fa_1.

All figures below come from the ``boundary`` bench of ``signoff run
signoff/daslice.toml`` in ``make signoff`` at commit 3d8ec59, which runs the
second generation of the level shifter. Our cells and the
kit's ran in one deck, each on the netlist that signoff extracts from its
layout, with 50 ps input ramps and 5 fF on every output. Delays run from the
input at half its swing to the output at half of VDD. The corners are tt
(1.80 V, VDDL 1.20 V, 25 C) and ss (1.60 V, VDDL 1.08 V, 100 C). Areas are
signoff's ``CELL.area_um2`` for ours and the LEF size for the kit's.

Level shifter
=============

.. list-table::
   :header-rows: 1

   * - Figure
     - daslice_lsbuf_lh, tt
     - daslice_lsbuf_lh, ss
     - lpflow_lsbuf_lh_isowell_tap_1, tt
     - lpflow_lsbuf_lh_isowell_tap_1, ss
     - Bound
   * - Area
     - 29.7 um2
     -
     - 35.0 um2
     -
     -
   * - Rise / fall
     - 426 / 448 ps
     - 677 / 694 ps
     - 252 / 477 ps
     - 390 / 815 ps
     -
   * - Rise/fall mismatch
     - 0.048
     - 0.025
     - 0.472
     - 0.521
     - 0.15
   * - Energy per rise and fall, 5 fF load included
     - 71.9 fJ
     - 58.4 fJ
     - 135.8 fJ
     - 121.7 fJ
     - 60 fJ at tt (target)
   * - of it from VDD
     - 55.3 fJ
     - 44.7 fJ
     - 126.1 fJ
     - 113.9 fJ
     -
   * - of it from VDDL
     - 16.6 fJ
     - 13.7 fJ
     - 9.7 fJ
     - 7.8 fJ
     -
   * - Static current, worst supply and state
     - 0.07 nA
     - 0.80 nA
     - 0.02 nA
     - 0.03 nA
     - 10 nA
   * - Settled X from its rail
     - 33 nV
     - 0.48 uV
     - 5 nV
     - 9 nV
     - 0.05 V
   * - VDD current 1 to 100 us after VDDL falls
     - 0.07 nA
     - 0.59 nA
     - 0.02 nA
     - 0.03 nA
     - 50 nA
   * - Rise / fall with VDDL at 0.90 V
     - 1522 / 1252 ps
     - 1445 / 1144 ps
     - 2138 / 14996 ps
     - 725 / 6808 ps
     -

Our level shifter meets every bound of the specification at both corners.
The series pfet in each latch branch keeps its one-finger pull-downs from
fighting the latch, so the cell takes 38% less energy than the first
generation (116.7 fJ) and about half the kit's, but it still misses the 60 fJ
target (``miss:ls_energy``). It is sized for the boundary carry of the dual
columns: its paths stay balanced, its worst delay is 6% shorter than the
kit's at tt and 15% shorter at ss, and at tt it is no slower than the first
generation (428 / 451 ps at tt, 688 / 684 ps at ss), as the plan asks. With VDDL at 0.90 V both cells
still switch with nominal devices, the kit's falling in 15.0 ns at tt against
our 1.3 ns, but under device mismatch ours can fail to switch there, so VDDL
must stay within 1.08 to 1.20 V.

The VDD part carries the load's C V^2 (16.2 fJ at tt, which the bench
measures as the load's charge times VDD) and 39.1 fJ for the latch and the
output inverter. The VDDL part is what the two input inverters take. The kit's
cell takes 109.9 fJ in its latch, most of it while its pull-downs overcome
its latch pfets.

The static and VDDL-off currents of both cells are leakage alone. The
VDDL-off current is printed only when X stayed within 0.05 V of its rail for
the whole 100 us, in the copy that held it high and in the copy that held it
low, and both cells did so at both corners.

Isolation cell
==============

Each path is measured on its own, A to X with the enable low and the enable to
X with A high. The enable is ISO on ours and SLEEP on the kit's cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - A to X, tt
     - Enable to X, tt
     - A to X, ss
     - Enable to X, ss
   * - daslice_iso0
     - 14.1 um2
     - 117 / 120 ps, 0.023
     - 87 / 77 ps, 0.111
     - 171 / 177 ps, 0.035
     - 115 / 126 ps, 0.092
   * - lpflow_inputiso0p_1
     - 7.5 um2
     - 133 / 160 ps, 0.169
     - 212 / 172 ps, 0.188
     - 217 / 256 ps, 0.155
     - 347 / 282 ps, 0.189
   * - lpflow_isobufsrc_1
     - 6.3 um2
     - 160 / 140 ps, 0.126
     - 143 / 41 ps, 0.712
     - 240 / 223 ps, 0.069
     - 207 / 59 ps, 0.717

Entries are rise / fall and the path's mismatch. The specification bounds the
worse path at 0.15, which daslice_iso0 meets with 0.111 at tt and 0.092 at ss.
Its slowest delay on either path is shorter than that of both kit cells. It
takes about twice the area of inputiso0p_1, partly because it carries its own
taps in the 3.40 um row, and partly because AN drives two pfet fingers so that
the series pull-up from ISO keeps pace with the single ISO nfet.

Exact slice and full adder
==========================

Slowest delay and slowest 20 to 80% output slew over 24 single-input changes
that cover every edge of the (A, B, CIN) cube, in each direction. The energy
is the average over the same changes, from VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - daslice_cma, tt
     - daslice_cma, ss
     - fa_1, tt
     - fa_1, ss
   * - COUT rise / fall
     - 148 / 171 ps
     - 232 / 242 ps
     - 187 / 461 ps
     - 313 / 793 ps
   * - COUT slew rise / fall
     - 56 / 52 ps
     - 79 / 77 ps
     - 80 / 91 ps
     - 118 / 144 ps
   * - COUT mismatch
     - 0.134
     - 0.039
     - 0.595
     - 0.605
   * - S rise / fall
     - 315 / 312 ps
     - 484 / 477 ps
     - 601 / 505 ps
     - 1043 / 879 ps
   * - S slew rise / fall
     - 88 / 71 ps
     - 126 / 108 ps
     - 82 / 97 ps
     - 121 / 152 ps
   * - S mismatch
     - 0.009
     - 0.016
     - 0.159
     - 0.157
   * - Energy per input change
     - 39.8 fJ
     - 32.2 fJ
     - 32.8 fJ
     - 26.1 fJ

daslice_cma (34.4 um2) is larger than fa_1 (20.0 um2 without taps) and takes
about 21% more energy per input change, but its carry is 2.7 times faster
in the falling direction at tt and its outputs are balanced.

Cross-checks
============

``make boundary_check`` runs after signoff in ``make test``. It compares each
kind of figure above with a second simulation or a hand calculation on the
same extracted netlists and fails outside a stated band. In the run above all
70 comparisons passed.

- Delays and slews: a second deck that measures them with the trigger and
  target in the other order, and for the CMA waveforms read in Python. The
  ratios lie between 0.9996 and 1.0046.
- Energy of the level shifters: C V^2 of the nodes that switch, from the
  extracted wiring and the model cards' gate and junction capacitance, with
  the load. The bench must lie between 1 and 2 times that sum. Ours is 1.05
  times it at tt and the kit's 1.69 times, the rest being current through a
  pull-down while it overcomes a latch pfet.
- The energy split: the VDD part against the C V^2 of the nodes on VDD with
  the load, and the VDDL part against that of the nodes on VDDL, each within
  1.0 to 1.5 for ours (1.05 and 1.07 at tt). The kit's VDD part must lie
  between 1.4 and 3.0 (1.78 at tt), since its pull-downs fight its latch.
  The load's part must lie within 2% of 5 fF x VDD^2. A factor of 2 or a
  swapped supply falls outside every band.
- Static current and swing loss: an operating point with the same inputs.
  The ratios are 1.00.
- VDDL-off current: a second transient at a quarter of the bench's step,
  read in Python, within 5% of the bench (0.968 at tt, 0.985 at ss). That
  run's current at the window's end must lie within 10% of the operating
  point with VDDL at 0 V. The bench's window opens while AN and AD still
  drift back from where the fall of VDDL left them, so its peak at tt is
  twice the DC leakage.

``make picture`` draws our two cells beside the kit's three at one scale in
``build/pictures/boundary_cells.png``, which is not committed.
