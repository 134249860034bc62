=============================
Hand calculations of columns
=============================

We check two of the column bench's figures against sums that need no
simulation: the exact column's sum skew, from the Liberty's stage delays, and
the energy per addition of the exact column and of daslice_rca8_afa5_nab4, from
the Liberty's internal energies and the golden model's logic levels.
``benches/columns/handcalc.py`` computes both, and
``python3 benches/columns/handcalc.py`` prints them beside the bench's figures.
The Liberty is the one in ``lib/``: ``daslice__tt_025C_1v80.lib`` and
``daslice__ss_100C_1v60.lib`` for every cell on VDD and for the level shifter,
and ``daslice_low__tt_025C_1v20.lib`` and ``daslice_low__ss_100C_1v08.lib``
for the approximate slices on VDDL.

The hand figures below are those that ``build/venv/bin/python
benches/columns/handcalc.py`` printed at 3d8ec59. The bench figures are those
of the results table ``benches/columns/results.csv``, from ``make signoff`` at
3d8ec59, and every ratio is the bench figure over the hand figure.

Sum skew of the exact column
============================

The hand figure is that of the longest chain, CIN changing with A = 255 and
B = 0, and the bench's figure beside it is ``chain_skew_ps``, the skew of the
same change. Every bit propagates, so S[0] moves one CIN-to-S delay after
CIN and S[7] moves after seven CIN-to-COUT delays and one more CIN-to-S delay.
The skew is the seven carry stages plus the difference of the two CIN-to-S
delays. The sums move against the carries.

- Bit 0 is driven by the bench's ramp, 50 ps from 0 to 100%, which is 30 ps
  from 20 to 80% as the Liberty counts slew.
- Each COUT is loaded by the next slice's CIN pin (8.0 fF at tt), and each
  stage is driven by the transition that the stage before gives at that load.
- S[0] and S[7] are loaded by the bench's 5 fF. S[7] is driven by the slew of
  bit 6's COUT, which is why it is 11 to 26 ps slower than S[0].

.. list-table::
   :header-rows: 1

   * - Corner
     - Carries
     - Bit 0, bits 1 to 6 (ps)
     - S[0], S[7] (ps)
     - Hand (ps)
     - Bench (ps)
     - Ratio
   * - tt, 1.80 V, 25 C
     - falling
     - 164.5, 175.3
     - 299.6, 310.6
     - 1227
     - 1238
     - 1.009
   * - tt, 1.80 V, 25 C
     - rising
     - 150.1, 164.8
     - 306.5, 320.4
     - 1153
     - 1238
     - 1.074
   * - ss, 1.60 V, 100 C
     - falling
     - 236.5, 258.0
     - 465.3, 487.5
     - 1807
     - 1809
     - 1.001
   * - ss, 1.60 V, 100 C
     - rising
     - 229.0, 255.8
     - 467.7, 493.9
     - 1790
     - 1809
     - 1.011

The carries falling give the larger skew at both corners, and the bench's
figure at tt matches the falling chain and lies 7.4% above the rising one, so
the chain's worse edge is the one with its carries falling. At ss the two
directions are 0.9% apart and the figures alone cannot say which it is.

Since design review R20 the bench's worst skew, ``sum_skew_ps``, comes from
other changes: in the exact column A[0] rising with B = 255 and CIN at 0, at
1249 ps at tt and 1906 ps at ss. ``daslice.timeline`` predicts that change from
the same stage delays at 1178 and 1810 ps, 5.7% and 5.0% short, because the
Liberty's arcs carry no side state and the bench reads this change, with B high
where the carries propagate, slower than the chain with A high there. The
timeline gives the chain's skew exactly as the hand calculation does.

The Liberty's CIN-to-S delay is the slowest over the side states of A and B,
so it reads late for S[0] of this vector. The same excess is in S[7], and the
skew, which is their difference, does not see it.

Energy per addition
===================

The bench's energy is the charge from VDD and VDDL over the 64 random
additions, 10 ns apart, with 5 fF on every output. We count the same additions,
starting from the vector before the first one (the end of the search's last
change for the exact column, the last recovery vector, A = B = 255 with CIN high, for a dual
column).

The net levels come from the golden model. Each slice's outputs are the
Table 1 row that ``golden.slice_rows`` gives for its bit, the level shifters
and isolation cells follow their data inputs with ISO low, and the column's
outputs must equal ``golden.ripple``. For every addition and every cell
instance:

- Each output that changes is priced by the Liberty's ``internal_power`` from
  the input that moved it, at that input's slew and the output's load. Where
  more than one input moved it, the carry (an input driven by another cell) is
  taken, because it arrives last, or the mean of the column inputs' arcs where
  the carry did not move.
- Each rising output adds its load's C V^2 to the supply of the driving pin
  (``related_power_pin``). The load is the sum of the receiving pins'
  capacitance, plus 5 fF on a port. An output that drives nothing (the carries
  of bits 0 to 2 in an AFA5 column) is read at the tables' smallest load, 1 fF.
- An input that changes and is not the priced cause of an output change takes
  the pin's own ``internal_power``. Where the Liberty has none, as for every
  pin of daslice_cma, the edge is counted and not priced.
- Leakage is the Liberty's value for the state that follows, held for 10 ns.

Our characteriser fills ``internal_power`` with the energy drawn from every
supply over the edge's window, less leakage (the mean of the states before and
after) and less C V^2 of the load for each output that rises, with V the
output's own swing.
An edge that moves two outputs gives each half, and each table entry is the
mean over the side states. The figure therefore belongs to the cell's supplies
together. For a slice or an isolation cell that is one supply (VDDL for the
approximate slices in the low Liberty, VDD otherwise). For daslice_lsbuf_lh it
is VDDL and VDD summed, and so is its leakage, so the level shifters' own
energy is given apart.

.. list-table::
   :header-rows: 1

   * - Column (daslice_rca8\_)
     - Internal (fJ)
     - Loads (fJ)
     - Hand (fJ)
     - Bench (fJ)
     - Ratio
   * - exact
     - 143.2
     - 78.7
     - 222.0
     - 339.8
     - 1.531
   * - afa5_nab4
     - 179.2
     - 71.2
     - 250.5
     - 333.7
     - 1.332

Leakage is under 0.1 fJ per addition in both columns. The dual column's hand
figure splits as below.

.. list-table::
   :header-rows: 1

   * - Part of afa5_nab4
     - Supply
     - Hand (fJ)
   * - daslice_cma, daslice_iso0 and every load on VDD
     - VDD
     - 172.6
   * - daslice_afa5 and the level shifters' inputs
     - VDDL
     - 19.6
   * - daslice_lsbuf_lh, internal
     - VDD and VDDL
     - 58.2

The five level shifters switch 136 times over the 64 additions. The script
does not print that count, and we took it from the same golden levels with its
own column model. Each transition therefore takes about 27.4 fJ before its
load, a little over half the first generation's 50 fJ, and the level shifters
take under a quarter of the column's hand figure.

The dual column's hand figure is 28.5 fJ above the exact column's, while the
bench puts afa5_nab4 6.1 fJ under the exact column. The difference is
glitching. In the inertial count below the two columns lie 10.5 fJ apart
(293.4 and 303.9 fJ), and in the transport count the exact column is 118.4 fJ
higher, because its carries ripple through all eight bits while the AFA5
slices take no carry in.

The logic count puts the VDDL energy between 19.6 fJ (the slices alone) and
77.9 fJ (with all of the level shifters' own energy). The bench prints its VDD
and VDDL parts, but the results table holds only their sum, so only the total
is compared. Its log of ``make signoff`` at 3d8ec59 gives 38.2 fJ from VDDL and
295.5 fJ from VDD for afa5_nab4 at tt, inside those bounds.

Where the gap comes from
------------------------

A logic count sees one transition per net per addition. In a ripple adder most
sums and carries first move with their operands and again when the carry
arrives, and those glitches draw energy that the count leaves out, so the
bench is expected to read higher. In the logic count of the exact column 5.6
input edges per addition (3.0 in afa5_nab4) are not the priced cause of any
output change and go unpriced. Those are the edges that start glitches.

To size the glitches we also count the same additions as events through the
Liberty's delays, each at its own slew and load (the ``delays`` argument of
``handcalc.energy``). With inertial delays a cell drops every pulse shorter
than its own delay, and with transport delays it passes every pulse. A real
gate lies between the two.

.. list-table::
   :header-rows: 1

   * - Column (daslice_rca8\_)
     - Logic (fJ)
     - Inertial (fJ)
     - Transport (fJ)
     - Bench (fJ)
   * - exact
     - 222.0
     - 293.4
     - 590.8
     - 339.8
   * - afa5_nab4
     - 250.5
     - 303.9
     - 472.4
     - 333.7

The bench lies between the inertial and the transport count in both columns,
so the glitches account for the gap. The inertial count leaves 14% of the
exact column's bench figure and 9% of the dual column's. Other parts of that
remainder, not computed:

- the wiring between the cells in the column (carry track, S tracks, boundary
  routing), whose C V^2 is not in any pin capacitance;
- the side-state averaging of the Liberty's energies and the equal split of an
  edge between two outputs;
- leakage of the decoupling fill, which the Liberty does not hold.

Checks
======

``tests/test_17_column_handcalc.py`` reads ``benches/columns/results.csv`` and
holds each bench figure to its hand figure as a ratio.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand figure
     - Bench over hand
   * - chain_skew_ps of exact, tt and ss
     - the worse carry direction
     - 0.97 to 1.03
   * - energy_fj of exact and afa5_nab4, tt
     - the logic count
     - 1.0 to 1.8

The energy band starts at 1.0 because the logic count leaves out only energy
that the bench sees. Both bands fail when either figure is doubled or halved.
At tt a swapped carry edge also fails the skew band (the rising chain gives
1.074). At ss the two directions lie 0.9% apart and the band cannot tell them
apart.

A missing arc, a missing internal power table, a garbled table, a missing pin
capacitance or leakage state, or a Liberty in other units stops either
calculation, and the message names the file. The results table must have its title line
and header, and a missing table, a garbled row, a second row of one column and
corner, or an empty figure that a check needs fails the test.

Not done
========

- The skew is calculated for the exact column's longest chain only, and the
  dual columns' skew and the worst skew of any column are not checked against a
  hand figure.
- The energy is held at tt only. At ss the exact column's logic count is
  179.0 fJ against the bench's 273.4 fJ (1.527), and afa5_nab4's is 202.5 fJ
  against 269.4 fJ (1.330). The calculation runs for any column at either
  corner.
- The hand calculation does not split the level shifter's own energy between
  VDDL and VDD. The Liberty holds one internal power and one leakage figure
  for both supplies, and ``handcalc.py`` gives that part as VDD and VDDL
  together. The boundary bench now measures the split for one rise and one
  fall with 5 fF (55.3 fJ from VDD and 16.6 fJ from VDDL at tt in ``make
  signoff`` at 3d8ec59, ``boundary.ls_energy_vdd_fj`` and
  ``ls_energy_vddl_fj``), but the hand calculation does not use it. The
  column's VDDL energy is therefore only bounded, and no test holds the
  bench's VDDL part to a hand figure.
