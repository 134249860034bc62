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
