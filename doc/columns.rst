=======
Columns
=======

A column is an 8-bit ripple-carry adder drawn as a stack of slices, one row
per bit, bit 0 at the bottom and the carry running upward on the carry track.
``daslice/column.py`` generates it from the approximate slice kind (afa4,
afa5, afa6, ama1 or loa) and NAB, the number of approximate low bits (0 to 4).
NAB 0 is the exact column, daslice_rca8_exact, with eight daslice_cma rows. A
dual-supply column, daslice_rca8_KIND_nabN, runs its low rows on VDDL. A
single-supply column, daslice_rca8_KIND_nabN_nominal, has the same low slices
on VDD and no level shifter, isolation cell, boundary row, ISO or VDDL.

Rows
====

Cells are placed left to right in each row, abutted, and never mirrored. Every
cell carries its own VSS rail at the bottom and its supply rail at the top, so
the rails of a row join by abutment and the n-wells of neighbouring rows stay
1.38 um apart.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Row
     - Cells, left to right
     - Supply rail
   * - low, dual
     - the approximate slice, daslice_lsbuf_lh on its sum, daslice_iso0
     - VDDL over the slice and the level shifter's input buffer, VDD over
       the rest
   * - boundary
     - decoupling fill on VDDL as wide as a slice, daslice_lsbuf_lh and
       daslice_iso0 on the carry out of bit NAB - 1
     - split as in a low row
   * - high
     - daslice_cma, decoupling fill on VDD
     - VDD
   * - low, nominal
     - the approximate slice, decoupling fill on VDD
     - VDD

With ISO high the boundary row gives bit NAB a carry of 0, so the high bits add
exactly. AFA5 and LOA take no carry in. Their columns keep the CIN pin so that
every column has the same ports, but with NAB above 0 nothing is connected to
it.

The boundary row routes the carry on the metal that no bit uses there. The
carry out of the top low row rises on the met2 carry track to the A track
(met3, y = 1.02 um), runs right to a met2 jog at x = 2.53 um, rises to the S
track (y = 2.38 um) and enters the level shifter. The isolated carry leaves
daslice_iso0 from the n-side riser of its X on the B track (y = 1.70 um), runs
back to the carry track and rises on met2 to the carry input of bit NAB.

The fill cells hold nfets of 0.70 um with the gate on the supply of their rail
and source and drain on VSS, after the usual tap column. A width too narrow
for one finger keeps only rails, well and taps (daslice_fill_N, none in the
shipped columns).

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 20 12 40 28

   * - Port
     - Direction
     - Layer and place
     - Notes
   * - A[7:0], B[7:0]
     - input
     - met3, left edge, row of bit i, y = 1.02 and 1.70 um in the row
     - VDD swing, also into the low rows
   * - S[7:0]
     - output
     - met3, right edge, row of bit i, y = 2.38 um in the row
     - VDD swing
   * - CIN
     - input
     - met2, bottom edge, carry track x = 1.15 um
     - not connected in AFA5 and LOA columns with NAB above 0
   * - COUT
     - output
     - met2, top edge, carry track
     -
   * - ISO
     - input
     - met2, bottom edge, isolation track
     - dual-supply columns only, active high
   * - VSS, VDD, VDDL
     - supply
     - met4 straps 1.20 um wide, full height
     - VDDL in dual-supply columns only

Straps
======

Every rail reaches its own met4 strap through one via stack per row, and no
stack lands on a rail of another supply. The stacks sit on the met3 tracks
that the rule table keeps for them (y = 0.34 and 3.06 um in each row), and the
met3 between via2 and via3 is stretched to 0.74 um along x to meet m3.6.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Strap
     - Centre
     - Via stacks
   * - VSS
     - x = 0.60 um, in the tap column
     - the VSS rail of every row
   * - VDDL
     - x = 2.10 um
     - the VDDL segment of every low row and the boundary row
   * - VDD, dual-supply
     - 0.735 um past the start of the level shifter's VDD rail
     - the VDD segment of every row
   * - VDD, single-supply
     - x = 2.10 um
     - the VDD rail of every row

The VSS stacks lie left of the low met2 track that carries CIN through every
slice, and the supply stacks clear of the carry and isolation tracks, which
are the only met2 near the top rail.

Settling and logic steps
========================

Signoff's logic check has no Liberty for a column, so it waits ``step_ns``
after every input vector and judges the outputs at 90% of it. Every column sets
``step_ns`` to at least 1.5 times its worst settling delay at ss (process ss,
VDD 1.60 V, VDDL 1.08 V, 100 C), rounded up to 0.5 ns.

The settling figures cover 25 to 100 C. The slices on VDDL are slower at
-40 C than at 100 C, so ss at 100 C is not the slowest case of a dual column,
and a design that runs below 25 C needs its own characterisation before it
strobes a column.

Three figures set the step. The column bench (``doc/column_bench.rst``) gives
the worst settling delay over all its vectors on the extracted column, and
``tests/test_19_column_results.py`` holds every step to 1.5 times it. Since
design review R20 its slowest change in every column is one of the longest
paths with CIN held or a searched change, not the longest chain, and it sets
every step. The two tables below come from ``benches/columns/settle.py`` on the
schematic and the extracted netlist, and ``tests/test_14_column_settle.py``
holds every step to both. The bench's worst settling delay at ss lies 2.2%
(afa6_nab4) to 8.8% (loa_nab4_nominal) above the extracted table in every
column, in the runs of ``make signoff`` and ``make study`` at 3d8ec59.

``python benches/columns/settle.py`` measures that delay. The stimulus is the
single-input change that toggles the longest run of carries, as the
approximate adder itself computes them, which ``golden.longest_chain`` finds
by trying every start state with every input. Where the low rows' carry does
not depend on CIN (AFA4, AFA5 and LOA), the chain starts at bit NAB - 1.
Otherwise it runs from CIN through all eight bits. The change is applied with
the carries rising and then reversed, each direction a transient of its own
with ISO low, 50 ps input ramps and 5 fF on every output. The delay runs from
the changed input at VDD/2 to the last VDD/2 crossing among the outputs that the
golden model toggles, and the worse direction is kept. A run fails, and writes
no figure, on an ngspice error, a missing crossing, or an output that starts or
ends more than 10% of VDD from its golden level.

The script runs on each column's CDL and writes ``settle_ss.csv``, and with
``--extracted`` on the netlists of ``signoff extract`` and writes
``settle_ss_extracted.csv``, both in ``benches/columns``. The wiring slows
every column by 1.6 to 2.0 times, so the extracted table is the larger of the
two, and the column bench's figure lies above both. ``tests/test_14_column_settle.py``
holds every ``step_ns`` to both tables.
S[7] settles last in every run. The figures below are those of the two
committed tables.

The same test sets the exact column's extracted figure beside a sum of stage
delays from the slow Liberty: seven CIN-to-COUT stages, each loaded by the
next slice's CIN and driven by the slew of the stage before, then CIN to S of
bit 7 into 5 fF. With the carries falling the sum is 2272 ps against the
measured 2263 ps, and the test requires 10%. The sum with the carries rising
is 2257 ps, so the comparison would catch a factor of 2 but not a swapped
direction.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 12 18

   * - Column (daslice_rca8\_)
     - Schematic (ps)
     - Extracted (ps)
     - Ratio
     - step_ns
   * - exact
     - 1379 (fall)
     - 2263 (fall)
     - 1.64
     - 4
   * - afa4_nab1
     - 1995 (fall)
     - 3739 (rise)
     - 1.87
     - 6.5
   * - afa4_nab2
     - 1842 (fall)
     - 3488 (rise)
     - 1.89
     - 6
   * - afa4_nab3
     - 1690 (fall)
     - 3237 (rise)
     - 1.92
     - 5.5
   * - afa4_nab4
     - 1537 (fall)
     - 2987 (rise)
     - 1.94
     - 5
   * - afa5_nab1
     - 2079 (rise)
     - 3886 (rise)
     - 1.87
     - 6.5
   * - afa5_nab2
     - 1933 (rise)
     - 3635 (rise)
     - 1.88
     - 6
   * - afa5_nab3
     - 1788 (rise)
     - 3383 (rise)
     - 1.89
     - 6
   * - afa5_nab4
     - 1643 (rise)
     - 3132 (rise)
     - 1.91
     - 5.5
   * - afa6_nab1
     - 2050 (fall)
     - 3725 (fall)
     - 1.82
     - 6.5
   * - afa6_nab2
     - 2286 (rise)
     - 4406 (rise)
     - 1.93
     - 7.5
   * - afa6_nab3
     - 2625 (rise)
     - 5147 (rise)
     - 1.96
     - 8.5
   * - afa6_nab4
     - 2964 (rise)
     - 5887 (rise)
     - 1.99
     - 9.5
   * - ama1_nab4
     - 2498 (rise)
     - 4808 (rise)
     - 1.92
     - 8
   * - loa_nab4
     - 1534 (rise)
     - 2931 (rise)
     - 1.91
     - 5
   * - afa4_nab4_nominal
     - 913 (rise)
     - 1577 (rise)
     - 1.73
     - 3
   * - afa5_nab4_nominal
     - 943 (rise)
     - 1627 (rise)
     - 1.73
     - 3
   * - afa6_nab4_nominal
     - 1481 (rise)
     - 2711 (rise)
     - 1.83
     - 4.5
   * - ama1_nab4_nominal
     - 1306 (rise)
     - 2307 (rise)
     - 1.77
     - 4
   * - loa_nab4_nominal
     - 902 (rise)
     - 1547 (rise)
     - 1.72
     - 3
