=============
Design review
=============

Daslice is a SKY130 library of bit-slice cells that stack into approximate
ripple-carry adders. The low bits can run on a reduced supply (VDDL), as in
the voltage over-scaling study, behind level shifters and isolation cells. The
plan for it, the Daslice architecture, was reviewed by three reviewers who
had no part in it and were given only the requirements and the plan. One looked
for faults in normal operation, one at limits, error cases and mode changes,
and one against the budgets. Each finding rests on concrete cases worked with
hand calculations and with small ngspice decks on the PDK models, at schematic
level and without wiring. Every finding was checked, and the Daslice
architecture now carries the fixes.

R3 was rerun after the fix. With a latch cross-coupled through pfets alone,
X drifts once VDDL falls and the cell draws 6.7 uA at ss after 43 us. With the
nfet keepers in place, X holds at 1.60 V and the current stays below 2 nA over
200 us.

Findings
========

The last column names the test or signoff row that covers each finding. Where
that test or row is not built yet, the finding is open, and the row of
``signoff/pending`` that holds it open is given. So far the project holds the rule table
(``rules/slice.toml``), the device generators, the six slices (daslice_cma,
daslice_afa4, daslice_afa5, daslice_afa6, daslice_ama1 and daslice_loa), the
level shifter daslice_lsbuf_lh and the isolation cell daslice_iso0, each with
its layout generator, CDL, Verilog model and LEF. ``signoff/daslice.toml``
holds all eight cells, the five faults of the two AFA6 swaps, the two
level-shifter cuts and the inverted isolation enable, and the ``boundary``
bench, which runs our two boundary cells and the kit's three beside them. The
project also holds the golden model of the Table 1 adders and a generator test
(pytest) that every n-well a generator draws contains a contacted tap on its
own supply. The characteriser writes Liberty for all eight cells at tt and ss
and for the five approximate slices on VDDL, which ``signoff/daslice_low.toml``
signs off with the ``slices`` bench. The column generator draws every kind at
every NAB. ``signoff/daslice.toml`` holds the three CI columns and
``signoff/daslice_study.toml`` the seventeen others, each with its column
bench (``benches/columns/bench.py``, described in ``doc/column_bench.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Signoff treats each column (18 inputs) as a wide cell and applies 300
       vectors of 6 ns at each corner. A 224-transistor proxy needed 205 s for
       one corner on one thread. Fifteen columns would then take about 6,000
       core-seconds for the logic check alone and about 13,000 with benches,
       characterisation and faults. That is more than 27 minutes on 8 cores
       and more than 100 minutes on 2. Parallel work runs four times slower on
       2 cores than on 8, not three times.
     - CI signs off the cells and three columns (exact, afa5_nab4 and
       afa6_nab4). Every other column moves to
       ``signoff/daslice_study.toml``, which ``make study`` runs at each review
       and before a release. The CI budget is counted in core-seconds, with
       6,000 as the ceiling, and CI prints the time of each step. The exact
       slice is left out of the VDDL configuration.
     - ``signoff/daslice.toml`` holds the eight cells and the three CI
       columns, and ``signoff/daslice_study.toml`` the seventeen others,
       which ``make study`` runs. ``signoff/daslice_low.toml`` holds the five
       approximate slices and not the exact one, and runs in CI. CI prints the
       wall time and core-seconds of every step. The whole of ``.ci/run`` on
       a clean clone at a09b32b, under ``taskset -c 0,1``, took 1,600 s wall
       (26.7 minutes). ``make`` took 470 core-seconds and ``make test``
       2,520, so 2,992 in all against 6,000. Of that, characterisation took
       444 core-seconds against its line of 900, and ``signoff run
       signoff/daslice.toml`` took 2,172 against 4,000. Before the vectors
       of R20, at f4f04ef, the same run took 18.8 minutes and 2,097
       core-seconds, 1,446 of them for that signoff run. At d607f16 the same
       run had taken 4,057 on two cores (4,547 at 4af52ee) and 5,337 in all,
       but signoff took 1,438 core-seconds on eight cores at a26dd5b, whose
       tree adds only the locked limits of release 2 to 1665f2a (4,404 on
       eight cores), so the machine and not the tree made that difference.
       The column logic runs at the steps of R8, raised by R20 (4, 5 and 9.5 ns). The same CI on eight quiet cores at 902c092 took
       1,455 s wall. ``make study`` at aac58a8, with the six reference
       flows and the comparison benches, took 739 core-seconds for the
       references and 22,606 for ``signoff run
       signoff/daslice_study.toml`` (3,388 s wall on eight cores, its
       planted fault included), and ended SIGNOFF PASS. At ae78895, on the
       vectors of R20, the study took 8,701 core-seconds (1,168 s wall) and
       ended SIGNOFF OPEN on the two skew rows of R20.
   * - R2
     - high
     - The sum-output skew bound was 2000 ps. Eight stages like fa_1 on
       pfet_01v8 already reach 1877 ps at ss before wiring, and the kit's own
       extracted chain takes 5148 ps. In afa6_nab4 the carry passes four VDDL
       stages of 472 ps or 837 ps each (ss, 1.08 V), about 3.5 ns in all.
     - The skew bounds now follow a per-stage budget after extraction (the
       Daslice architecture, section "Verification"). They are 3000 ps for
       the exact, AFA4, AFA5, LOA and nominal columns and 6000 ps for the AFA6
       and AMA1 dual-supply columns, where the carry ripples through VDDL
       rows. Designers may still alternate the carry polarity to beat the
       budget.
     - The COLUMN_skew rows at ss, all met in the signoff runs at e80a0d9.
       The worst skews are 1809 ps (exact), 1872 ps (afa5_nab4) and 3619 ps
       (afa6_nab4) in CI, and 2980 ps (afa6_nab3, bound 6000) and 2886 ps
       (afa5_nab1, bound 3000) in the study. The hand calculation of seven
       Liberty carry stages gives 1807 ps for the exact column at ss and
       1227 ps at tt, against the bench's 1809 and 1238 ps
       (``doc/column_handcalc.rst``, ``tests/test_17_column_handcalc.py``).
   * - R3
     - high
     - The 20 nA bound on total VDD current ignored the normal leakage of the
       powered rows. Seven exact rows at A = B = 0 leak 23.7 nA at ss. Worse,
       with VDDL at 0 V both pull-downs of a pfet-latch level shifter are off
       and the low node floats. At ss, X passes mid-rail after about 43 us
       and the cell draws 6 uA.
     - The level-shifter latch has nfet keepers and holds a valid state with
       VDDL off. The current rows were rewritten to bound the DC current that
       switching VDDL off adds at the same held vector (20 nA), the peak VDD
       current in the 100 us after VDDL falls (500 nA for a column, 50 nA for
       the level shifter) and the static current with every supply on
       (500 nA).
     - The COLUMN_vddl_off, COLUMN_vddl_off_peak, COLUMN_static and
       ls_off_peak rows at both corners. ls_off_peak passes in the boundary
       bench: 0.048 nA at tt and 0.263 nA at ss, with X held high in one
       copy and low in another, against 50 nA. The column rows are met in
       every column at both corners in the signoff runs at e80a0d9. The worst
       static current is 39.9 nA (ama1_nab4 at ss), the worst current that
       VDDL off adds is 9.36 nA (afa4_nab4, afa6_nab4 and loa_nab4 at ss), and
       the worst peak after VDDL falls is 1.10 nA (afa5_nab1).
   * - R4
     - high
     - A single ntap at the left end of a cell cannot tap the level shifter's
       VDD well, so that cell fails nwell.4 and LVS when checked alone. The
       boundary row had one supply, so the input inverter of its level
       shifter sat on VDD while driven by a 1.08 V swing, and drew about
       1 uA.
     - Every separate n-well contains an ntap on the supply of that well.
       Every row that holds a level shifter has a split rail, and this
       includes the boundary row.
     - Taps are covered by the generator test on n-well taps and by signoff
       drc and lvs on every cell. daslice_lsbuf_lh passes both alone, with
       its VDDL and VDD wells 1.45 um apart, each tapped on its own supply,
       and a test holds each well under its own rail segment. In every column
       the low rows and the boundary row have split rails, and
       ``tests/test_12_column.py`` checks that each via stack lands on a rail
       of its own strap's supply only and that every n-well reaches a strap of
       its own supply through its tap. Signoff drc and lvs pass on all twenty
       columns, and COLUMN_static, which would show a wrong supply as
       current, is met in all twenty (39.5 nA at most in ``make signoff`` and
       ``make study`` at 3d8ec59).
   * - R5
     - medium
     - The plan claimed that the energy of the low bits falls to 0.44. A slice
       at 1.20 V saves about 6 fJ per add, but a level shifter costs 18 to
       70 fJ per output transition and a low sum toggles on about half of
       random adds. Every dual-supply column therefore uses more energy than
       the exact one, about 20 fJ more at NAB 1 and 50 to 250 fJ more at
       NAB 4, on a base of about 80 to 96 fJ.
     - The claim is withdrawn. Every approximate kind is also built as a
       single-supply (nominal) column. Energy per add is a stretch row for the
       exact, dual-supply and nominal columns. The level shifter is given an
       energy target of half the kit's (60 fJ per rise and fall at tt). The
       results state where VDDL pays off.
     - The energy stretch rows, and a hand sum of slice and level-shifter
       energies that must agree with the bench figure within a factor of 2.
       At tt the exact column takes 339.6 fJ per addition, the dual NAB 4
       columns 360.0 (LOA) to 458.1 fJ (AFA6) and the nominal ones 221.6 to
       303.0 fJ, so every dual column costs more than the exact one and 1.45
       to 1.72 times its nominal twin (``doc/column_bench.rst``). The hand sum
       over the golden model's transitions gives 222.7 and 297.6 fJ for exact
       and afa5_nab4, within the band of 1.0 to 1.8 that
       ``tests/test_17_column_handcalc.py`` holds, the rest being glitches of
       the ripple. The level shifter misses its target. It takes
       116.7 fJ per rise and fall at tt after extraction, with the 5 fF load,
       against 60 fJ (``miss:ls_energy``). The kit's cell takes 135.8 fJ in
       the same bench. The case where VDDL is expected to pay off is
       open under ``release2:multiplier_8x6``.
       The second-generation level shifter takes 71.9 fJ per rise and fall
       at tt with the load (55.3 fJ from VDD, 16.6 fJ from VDDL), over the
       target. In ``make signoff`` and ``make study`` at 3d8ec59 the dual
       NAB 4 columns take 319.4 (LOA) to 403.0 fJ (AFA6) at tt. The afa5_nab4
       (333.7 fJ) and loa_nab4 columns take less than the exact column's
       339.8 fJ, and afa4_nab4 (360.7 fJ), ama1_nab4 (367.7 fJ) and afa6_nab4
       take more. Every dual column takes 1.30 to 1.48 times its nominal
       twin, so VDDL does not pay off. The hand sum of afa5_nab4 is 250.5 fJ (``handcalc.py`` at
       3d8ec59), and the bench reads 1.332 times it, inside the band.
   * - R6
     - medium
     - The isolation cell is NOR(ISO, not A). It has no complement of ISO that
       a fault could exchange, and swapping its inputs changes nothing.
       Cutting the gate of a level-shifter pfet in both layout and CDL leaves
       a gate with no DC path. Ngspice then stops on a singular matrix, which
       signoff counts as a crash, and X still switches.
     - iso_enable_inverted adds an inverter on ISO, so the faulty cell gives
       X = A and ISO. The level-shifter cut now opens a pfet drain from its
       latch node, and the open piece is diffusion with a junction path to DC.
       ls_cross_cut (layout only) must fail lvs and ls_cross_cut_schematic
       (layout and CDL) must fail logic.
     - The fault entries, with each patched copy simulated once and its log
       checked for singular-matrix warnings (see Planted faults below). All
       three are caught, and so are the column entries
       afa6_swap_ab_column and iso_enable_inverted_column on
       afa6_nab4_errors.
   * - R7
     - medium
     - The plan sized the level-shifter pull-downs at ss and 100 C. With the
       cross-coupled pfet at 0.42 um, the smallest pull-down that switches
       within 4 ns is 0.6 um at that corner. It must be 0.8 um at ss and
       -40 C, 1.0 um at fs and -40 C, and 1.4 um at tt with VDDL at 0.90 V.
     - The pull-downs are sized at fs and -40 C with VDD at its highest and
       VDDL at its lowest. With nominal devices they still switch the cell
       with VDDL at 0.90 V at tt, but under device mismatch it can fail to
       switch there, so VDDL must stay within 1.08 to 1.20 V.
     - ``benches/review/run.sh ls_fight`` sets the drawn pull-down (2.10 um,
       gate at VDDL) against the latch pfet (0.42 um, fully on), both drains
       at VDD/2. The pull-down sinks 2.2 times the pfet's current at fs and
       -40 C with 1.95 / 1.08 V, and 1.4 times at tt with VDDL at 0.90 V.
       The sizing deck at those two corners switches after extraction in
       924 / 819 ps and 2001 / 2052 ps. The stretch rows
       ls_vddl090_switched, ls_vddl090_rise and ls_vddl090_fall of the
       boundary bench show the cell switching with VDDL at 0.90 V at both
       signoff corners with nominal devices; no row runs it under device
       mismatch. Binding rows at the sizing corner come with the
       corner sweep and are open under ``release2:vddl_corner_sweep``.
       The second generation puts a series pfet, gated with the pull-down,
       above each latch pfet, and its pull-downs are one finger of 0.65 um.
       The same deck now sets MN3 against the series stack: MN3 sinks 8.1
       times the stack's current at fs and -40 C and 4.0 times at tt with
       VDDL at 0.90 V. After extraction the cell switches there in 768 / 673
       ps and 1522 / 1252 ps. ``benches/sizing/figures.py`` fails a run that
       leaves out any of the four corners of the level shifter's deck.
   * - R8
     - medium
     - Without Liberty, signoff waits 6 ns after each vector and samples the
       outputs at 5.4 ns. An afa6_nab4 proxy reaches 50% on S7 5.03 ns after
       the input edge at ss, before any wiring, so the logic check fails at
       ss once the column is wired.
     - Each column sets ``step_ns`` to at least 1.5 times the worst settling
       delay that its own bench measures at ss. The CI budget includes the
       longer steps.
     - ``tests/test_19_column_results.py`` holds every ``step_ns`` to 1.5
       times the worst settling delay of its column bench at ss
       (``benches/columns/results.csv``), and ``tests/test_14_column_settle.py``
       to 1.5 times the longest chain of ``benches/columns/settle.py`` on the
       schematic and the extracted netlist. The wiring slows the columns by
       1.6 to 2.0 times. The afa6_nab4 column settles in 6.02 ns in its bench
       at ss (``make signoff`` at 3d8ec59), and its step is 9.5 ns.
   * - R9
     - low
     - At ss and 100 C, pfet_01v8 leaks about 1.7 nA per um of width. Bounds
       on total current must therefore be built from a leakage budget rather
       than from the figures of the kit's hvt cells.
     - Every current bound is set as expected leakage plus margin, and stays
       far below the current of a single contention path.
     - As R3, together with ls_static, which passes at 0.069 nA at tt and
       0.80 nA at ss against 10 nA. The column rows are met (see R3).

Planted faults
==============

Each fault of the plan is a patch under ``tests/faults`` that signoff applies
to a copy of the project, with a ``[[fault]]`` entry in the configuration that
runs it. Every patch says in its first lines that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Fault
     - What the patch does and what must catch it
     - Status
   * - afa6_swap_ab
     - Swaps A and B in the AFA6 generator and CDL together, so LVS still
       matches but COUT becomes B (A + CIN). Signoff logic on daslice_afa6
       must fail.
     - Caught by ``logic:daslice_afa6``, where COUT differs from the model
       in 23 of 96 steps at tt. The logic logs of the copy at tt and ss hold
       no singular-matrix warning (read after ``make test``).
   * - afa6_swap_ab_layout
     - The same swap in the generator only. Signoff lvs must fail.
     - Caught by ``lvs:daslice_afa6`` (devices wired differently). LVS
       simulates nothing, so no simulation of this copy can end in a
       singular matrix.
   * - afa6_swap_ab_column
     - The AFA6 swap, judged by afa6_nab4_errors. The build remakes the
       column CDL from the patched slice (``make schematics``).
     - Caught by ``spec:afa6_nab4_errors``. The bench finds 50 wrong bits at
       tt.
   * - ls_cross_cut
     - Takes the licons off the p side of the contact where the latch pfet
       MP5 meets QN, in the generator only. The drain of MP5 is then a
       diffusion island. Signoff lvs must fail.
     - Caught by ``lvs:daslice_lsbuf_lh`` (one more net in the layout than in
       the schematic). LVS simulates nothing.
   * - ls_cross_cut_schematic
     - The same cut, with MP5's drain on a net of its own in the CDL, so LVS
       matches and QN has no pull-up. The island keeps its junction to the
       well, a DC path. Signoff logic on daslice_lsbuf_lh must fail.
     - Caught by ``logic:daslice_lsbuf_lh``, where X differs from the model
       in 12 of 24 steps at tt and at ss. The logic logs of the copy at both
       corners end normally and hold no singular-matrix warning (read after
       ``signoff run signoff/daslice.toml --only faults``).
   * - iso_enable_inverted
     - An inverter on ISO at the NOR input, in the generator and CDL (logic on
       daslice_iso0, and afa6_nab4_errors).
     - Caught by ``logic:daslice_iso0``, where X differs from the model in 24
       of 48 steps at tt and at ss. The logic logs of the copy at both corners
       hold no singular-matrix warning (read after ``signoff run
       signoff/daslice.toml --only faults``). Its second entry,
       iso_enable_inverted_column, is caught by ``spec:afa6_nab4_errors``,
       where every low sum stays at 0 with ISO low.

Found while building
====================

Building the boundary cells, the characteriser and the columns showed six
places where the plan could not be followed as written.

- The level shifter of the plan has one inverter on VDDL. X then rises two
  stages after A and falls four stages after it, because a falling X waits
  for the latch pfet to pull QN up. With the pull-downs sized for the fs
  corner, no output inverter brought the mismatch under 0.4 in schematic,
  against 0.15. daslice_lsbuf_lh has a second VDDL inverter in front of the
  QN pull-down, so each path holds one slow stage. The mismatch is 0.051 at
  tt and 0.007 at ss in the boundary bench.
- The same cell misses its energy target of 60 fJ per rise and fall at tt.
  The boundary bench measures 116.7 fJ with the 5 fF load (100.5 fJ
  without). The hand sum of C V^2 over the nodes that switch gives 81.7 fJ, and
  the rest is current that flows while a pull-down overcomes a latch pfet.
  Listed as ``miss:ls_energy``. The second generation of the cell takes
  71.9 fJ (55.3 fJ from VDD, 16.6 fJ from VDDL), 1.06 times the hand sum
  of 68.0 fJ, so little current now flows through a fighting pull-down. It
  still misses the target, and at tt it is no slower than the first
  generation.
- With the series pfets in the latch, the boundary bench's VDDL-off window
  opens while AN and AD still drift back from where the fall of VDDL left
  them, and its peak at tt is twice the DC leakage. ``make boundary_check``
  compares it with a second transient instead, and that run's current at the
  window's end with the operating point.
- The energies in the plan's table of kit figures leave out the load's C V^2.
  The boundary bench measures 135.8 fJ for the kit's level shifter at tt with
  the load and 119.6 fJ without it, which matches the table's 119 fJ.
  Ours are given with the load throughout.
- One model per cell cannot serve both configurations. Signoff requires each
  specify delay to lie within the range of its Liberty tables, and the 1.8 V
  delays of ``cells/CELL/CELL.v`` lie below the VDDL tables (daslice_loa's
  A to COUT is 0.116 ns against a table that starts at 0.151 ns). The
  approximate slices therefore have a second model in ``cells/CELL/low/`` with
  the delays of the typical VDDL Liberty.
- The plan takes each column's ``step_ns`` from a schematic run until the
  column bench exists. After extraction the columns settle 1.6 to 2.0 times
  later than from their schematics (daslice_rca8_afa6_nab4: 5.88 ns against
  2.97 ns at ss), so a step of 1.5 times the schematic figure would be shorter
  than the extracted settling delay that signoff's logic check simulates.
  ``benches/columns/settle.py`` measures both, and every step is at least 1.5
  times the extracted figure.
- AFA5 and LOA take no carry in, so in their columns with NAB above 0 the CIN
  pin connects to nothing. It is kept so that every column has the same
  ports, and LVS and logic pass with it unconnected.

Second reading
==============

A second set of cases came from reading the plan and the specification again,
with nothing simulated. The plan and the locked rows' wording now carry each
fix. We ran the shortest simulation that shows each case where one could be
run, and all five hold for the plan as it stood. The decks are in
``benches/review`` and ``benches/sizing``, and each figure below names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case and the run that shows it
     - Fix
     - Covered by
   * - R10
     - high
     - COLUMN_static read only all zeros and all ones, so no slice was held
       with A different from B. ``benches/review/run.sh afa6_contention``
       holds daslice_afa6 in each of its eight rows, once as drawn and once
       with the CIN pfet of its carry pull-up left out, so that B's pfet
       drives COUTB alone. In row 101 the faulty copy draws 125 uA at tt and
       66 uA at ss (the DC operating point gives the same 125 uA at tt), while
       rows 000 and 111 draw 0.4 and 4.0 nA, as the intact cell does. With our
       widths the B pfet wins, so COUT is also wrong in that row. A weaker
       pfet would leave the logic right and show the fault only as current.
     - With ISO low, the column bench holds vectors that put every slice
       through each (A, B, CIN) row it can reach and reports the worst DC
       current.
     - COLUMN_static rows, met in every column. The study configuration plants
       the same fault in the column (afa6_cin_pfet_missing, must fail
       afa6_nab3_static), which is caught. Its column bench gives 113 uA at
       tt and 44.8 uA at ss, against 5.4 and 35.5 nA intact.
   * - R11
     - high
     - The slice sizing at VDDL drove A and B at VDDL, while in a column they
       arrive at the swing of VDD. With A and B at 1.80 V on a 1.20 V cell,
       the 6-transistor AFA5 gave S 211 ps rising against 56 ps falling at tt
       (mismatch 0.735) and 0.684 at ss (``benches/sizing/run.sh`` at commit
       82baa2d). No sizing of that cell got under 0.5 at all four corners in
       a sweep of 144 sizings.
     - The sizing run drives A and B to the corner's VDD and only CIN to
       VDDL. AFA5 became a NAND2 with two inverters after it (8
       transistors), and every approximate slice is sized for both supplies.
       The locked low corners carry ``vddh`` for the slice bench.
     - The sizing run (figures in the README). slice_mismatch at the
       VDDL corners is open under ``daslice_low:spec:*`` until the slice
       bench and ``signoff/daslice_low.toml`` are built.
   * - R12
     - medium
     - The isolation cell's mismatch was pooled over A and ISO.
       ``benches/review/run.sh iso_paths`` on the kit's isobufsrc_1
       (schematic, 50 ps ramps, 5 fF) gives A to X 133 / 106 ps and SLEEP to
       X 126 / 38 ps at tt, so the pooled figure is 0.20 while the SLEEP path
       alone is 0.70. At ss the figures are 0.16 pooled and 0.71 from SLEEP.
     - Mismatch of A to X and of ISO to X, each on its own, the worse
       reported.
     - iso_mismatch, which the boundary bench takes path by path. It passes
       at 0.111 at tt and 0.092 at ss, both from ISO. The kit's isobufsrc_1
       gives 0.712 and 0.717 from SLEEP in the same bench.
   * - R13
     - medium
     - The energy additions followed the VDDL-off phase with no step that
       restores VDDL and lowers ISO. No column exists yet, so nothing was
       simulated. The golden model shows what such a bench would have missed.
       Its isolated results differ from its normal ones for 50% (AMA1, NAB 1)
       to 100% (AFA5) of all operand pairs (``tests/test_6_golden.py``), so
       checking additions against the normal model catches a column left
       isolated.
     - Restore VDDL, let it settle, lower ISO and check the column against
       the normal golden model, then run the 64 additions.
     - COLUMN_errors over the recovery vectors, which are strobed against the
       normal model after VDDL returns and ISO falls, and the energy rows. No
       column has an output error.
   * - R14
     - medium
     - The longest carry chain was toggled one way only.
       ``benches/sizing/run.sh`` (deck ``cma_chain``) gives eight CMA carry
       stages 1401 ps rising and 1483 ps falling at ss, and 905 and 1016 ps
       at tt. The falling chain is the slower, so a bench that toggled only
       rising carries would understate skew and settling by 6% at ss.
     - The longest-chain change is applied with carries rising and falling,
       and skew and settling take the worse.
     - COLUMN_skew rows and the ``step_ns`` test. The bench applies the chain
       both ways. In the exact column at tt the falling chain settles in
       1501 ps against 1431 ps rising.

A draw on the extracted columns
===============================

A later review drew 160 uniform random additions with a random carry-in, with a seed that the project had not
used, on six extracted columns at tt and ss through the column bench's own functions. It found no output error
and no late output. It found two places where the bench's vectors missed the worst case.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case and the run that shows it
     - Fix
     - Covered by
   * - R20
     - medium
     - daslice_rca8_exact settles in 2323.7 ps at ss (1566.1 at tt) on A 255 to 254, B 95 to 0 with CIN held at
       1, which drops all eight carries, against the bench's 2204.8 ps from its longest-chain changes. Its step
       of 3.5 ns held 1.5 times that case by 14 ps. Random additions also gave up to 24.6% more sum skew than
       the bench's vectors (ama1_nab4 at tt).
     - The bench adds the longest paths with CIN held at 1 and at 0, with one operand bit and with both operands
       changing, in both directions (``golden.longest_paths``), and the changes of largest predicted sum skew and
       settle that a search with the Liberty's delays picks (``daslice.timeline``). Each ``step_ns`` follows the
       new worst at ss.
     - The draw's change is the fixed case ``tests/cases/column_bench/r20_draw.toml``. In
       ``signoff run signoff/daslice.toml --only spec`` at b4f7447 the exact column settles in 2392.4 ps at ss,
       on A 0 to 1 with B 128 to 255 and CIN at 0 (``path_cin0_both_rise_high``), so its step is now 4 ns.
       ``tests/test_25_timeline.py`` holds the bench's settle at or above the case at both corners. At tt the
       bench reads 1553.0 ps, 13 ps under the case, and that is ``miss:r20_draw_settle_tt``. In one ngspice
       run of the extracted column at tt outside signoff at b4f7447, whose deck is not kept, the same change settled in
       1515 to 1572 ps after 48 different vectors before it (8 chosen, 40 random), so the bench's figure for a
       change depends on the vector that precedes it. The next review draws again with another seed.

Not a fault
===========

The reviewers also checked the following and found that they hold as planned.

- The vertical budget of the 3.40 um row. The n-diffusion band ends 0.34 um
  below the n-well, the n-well encloses the p-diffusion by at least 0.18 um,
  the n-wells of neighbouring rows are 1.38 um apart, and gate contacts sit
  0.225 um from diffusion.
- The met3 tracks and the via stacks from each rail to its own met4 strap,
  with three pin tracks and two tracks kept for the stacks in every row.
- The function and the error figures of every slice against Table 1 of the
  approximate arithmetic paper.
- The static current of the level shifter, which is 2.1 nA together with its
  isolation cell at ss.
