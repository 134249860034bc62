============
Column bench
============

The column bench runs one extracted column in one ngspice session per corner and judges every output bit against
the golden model. It is ``benches/columns/bench.py``, a command bench of signoff: signoff extracts the column,
writes its model header and netlist, and runs the script once for each corner with ``SIGNOFF_VDD`` and
``SIGNOFF_VDDL`` set. The script writes the deck, runs ngspice, measures the waveforms and prints its figures. The
three CI columns (exact, afa5_nab4, afa6_nab4) run in ``signoff/daslice.toml``, the other seventeen in
``signoff/daslice_study.toml`` (``make study``). Every bench is named as its column without the
``daslice_rca8_`` prefix, as the locked rows name it.

Outside signoff the same deck runs on any netlist with the kit's models::

    python benches/columns/bench.py afa6_nab4 --netlist build/extracted/daslice_rca8_afa6_nab4.spice \
        --corner ss --out build/column_bench/afa6_nab4_ss

Vectors
=======

``golden.bench_vectors(name, nab, dual)`` makes the vectors beside the golden model.

- **Row vectors.** A greedy cover over all 131,072 input states (A, B and CIN) picks states until every slice has
  seen each (A, B, carry-in) row, with the carry-in that the adder itself produces below it. Bit 0 takes its
  carry-in rows from CIN. Each pick is the state that applies the most rows not yet applied, the lowest state word
  on a tie. Every shipped kind reaches all 64 rows, in 8 to 10 vectors. A row that no state reaches would be
  listed, not dropped.
- **Longest chain.** The single-input change that toggles the most consecutive carries (``golden.longest_chain``),
  applied with the carries rising and then falling.
- **Longest paths with CIN held** (``golden.longest_paths``). In the exact, AFA6 and AMA1 columns the longest chain
  starts at CIN, so it never shows a chain that an operand starts. For CIN held at 1 and then at 0, the change that
  toggles the most consecutive carries from one operand bit, each carry above the first following its carry-in in
  the new state. It is taken first with that operand bit alone changing, and then with the other operand changing
  too in every bit from the start to the one below the top, so that both operands change at once and the top sum
  still follows its carry. Each is applied with its carries falling and rising. A tie goes to the pin that comes
  first in ``golden.pins()`` and to the lowest start word, and then, for a second change, to the highest start
  word, which in the exact bits puts the other operand high where the carries propagate. That choice matters: on
  the extracted exact column at ss with CIN at 1, A[0] rising with B high in bits 1 to 7 settles in 2346 ps, and
  with A high there in 2201 ps (one ngspice run of 23 changes on the extracted netlist outside signoff, before the
  paths joined the bench, whose deck is not kept). Every column gets 16 such changes, each of them as long as its
  longest chain.
- **Top paths** (``golden.top_paths``). A change that toggles A[7] or B[7] together with the start of the longest
  carry run that stops below bit 7, so that S[7] follows its own operand at once while the sum where the run ends
  comes last. The carry into bit 7 must not move, and the run counts as in the longest paths. The start pins are
  those of the lowest bit whose runs reach highest: CIN, A[0] and B[0] in the exact, AFA6 and AMA1 columns, and
  A and B of the top approximate bit in the others, whose carry ignores its carry-in. For each start pin and top
  pin the bench applies the change from the lowest start word with the first carry rising and the top bit low,
  its reverse, and the same two with the top bit high, so a column gets 16 or 24 of them.
- **Searched changes** (``daslice.timeline.search``). A timeline of each candidate change predicts the sum skew and
  the settling delay from the committed Liberty, with the slices on VDDL read from ``lib/daslice_low__*.lib``.
  Every input of the change switches at time 0 with the bench's slew. An output settles once a set of its inputs
  that fixes its new level has settled, at the latest of those inputs' last events plus each one's delay to the
  new level, the least over such sets (floating mode). The candidates are 16,384 start states drawn from their own
  fixed seed, with every single-input change from each and one change to a second drawn state, which moves A, B
  and CIN together. At tt and at ss the search picks the two changes of largest predicted sum skew and the two of
  longest predicted settle, passing over the changes that the chain and the paths apply already. A change picked
  twice is applied once, so a column gets 4 to 8 of them. On the CIN chain of the exact column the timeline gives
  the hand calculation's skew exactly (``tests/test_25_timeline.py``). On the exact column's chain, path and
  searched changes at ss the bench reads 0.90 to 1.05 times the predicted settle and skew, in a run of
  ``bench.py --netlist`` outside signoff with the vectors of b4f7447. The timeline reads high on the changes that
  the search picks and low on the path changes with B high where the carries propagate, which the Liberty's arcs,
  characterised over their side states, cannot tell apart.
- **Isolated vectors** (dual columns). ISO high through the first eight row vectors, judged against the isolated
  model (low sums 0, no carry into bit NAB).
- **Held vectors** (dual columns). All zeros and all ones, ISO high, for the VDDL-off phase.
- **Recovery** (dual columns). ISO low again with all zeros and then all ones, after VDDL has returned.
- **Random additions.** 64 uniform (A, B) pairs with CIN = 0 from the fixed seed ``golden.BENCH_SEED``.

The paths and the searched changes come after the chain and before the isolated vectors, each as its start vector
and then its end vector. A start vector that the last change left standing is not applied again.

``tests/test_16_bench_vectors.py`` checks by plain enumeration on 3-bit and 4-bit columns of every kind and NAB
that the row vectors apply every reachable row, and the chain is checked against a plain search in
``tests/test_6_golden.py``. The same file checks by plain loops over the golden rows that every path of every
shipped column toggles each carry of its longest chain, in the direction it names, with CIN held, and with one
operand bit or both operands changing. ``tests/test_25_timeline.py`` checks the search's picks, the timeline
against the hand calculation of the chain, and that a Liberty without a stage arc or a garbled candidate fails.

Session
=======

One ngspice session holds an operating point at each row vector and then one transient.

========================= ================ ==================================== =============================
Phase                     ISO              VDDL                                 Held
========================= ================ ==================================== =============================
Operating points          low              on                                   each row vector, DC
Row vectors, chain        low              on                                   10 ns each
Isolated vectors          high             on                                   10 ns each
VDDL-off phase            high             on, then off (1 ns ramp), then on    2 us, 2 us, 100 us, 2 us, 1 us
Recovery, random          low              on                                   10 ns each
========================= ================ ==================================== =============================

In the VDDL-off phase all zeros and then all ones are held for 2 us each with VDDL on. VDDL then falls with all
ones held and is watched for 100 us, all zeros are held for 2 us more with VDDL off, and VDDL returns 1 us before
ISO falls. Every input ramps in 50 ps from an ideal source, each output carries 5 fF, and A, B, CIN and ISO swing
to VDD.

Every vector is strobed 50 ps before the next event. An output bit counts as an error where it lies more than 10%
of VDD from the rail that the golden model gives, the isolated model while ISO is high. The strobes include the
held vectors with VDDL off and the recovery.

Figures
=======

======================== =======================================================================================
Figure                   Definition
======================== =======================================================================================
output_errors            Output bits (S[0] to S[7], COUT) in error at the strobes
sum_skew_ps              For each input change, the earliest to the latest last crossing of VDD/2 among the S
                         outputs that the golden model toggles; the worst change
settle_ps                For each input change, inputs at VDD/2 to the last crossing of VDD/2 of any output that
                         the golden model toggles; the worst change (stretch row)
chain_rise_ps,           settle_ps of the longest-chain change, carries rising or falling
chain_fall_ps
static_na                DC current from VDD and VDDL with ISO low, the worst of the operating points
energy_fj                Energy from VDD and VDDL over the 64 random additions, per addition, leakage included
                         (stretch row); energy_vdd_fj and energy_vddl_fj give the parts
vddl_off_added_na        Mean VDD current over the last 200 ns of a hold with VDDL off, less the same with VDDL
                         on, at all zeros and at all ones; the worse of the two
vddl_off_peak_na         Highest VDD current from 1 us to 100 us after VDDL falls, less the DC current with VDDL
                         on and all ones held
late_outputs             Outputs that the golden model toggles but that do not cross VDD/2 within 10 ns
======================== =======================================================================================

VDDL off can lower the VDD current, so the two VDDL-off figures may be negative. They are printed with their sign,
and the benches list them under ``as_printed``.

The transient uses Gear integration with ngspice's default reltol of 1e-3 and a chgtol of 1e-15. The
truncation-error control then sets the steps through an edge. Against a chgtol of 1e-16, which agrees with
``benches/columns/settle.py`` at 1 ps steps within 4 ps on afa5_nab4 and afa6_nab4, 1e-15 takes half the time and
reads the settling delays 0.6% (exact) to 1.1% (afa6_nab4) longer, the energy within 0.3% and the currents within
0.02 nA. A chgtol of 1e-14 read afa5_nab4's rising chain 8% short, and a reltol of 1e-4 changed nothing at three
times the cost. Trapezoidal integration was faster but rang in the long VDDL-off steps and gave VDD currents of
about -1.5 uA. The KLU solver was 14% faster, but at one operating point of daslice_rca8_ama1_nab4_nominal at tt it
found -394 nA from VDD where the default solver finds 1.7 nA. Neither is used.

Results
=======

The table comes from ``make signoff`` and ``make study`` at 3d8ec59. No column has an output error or a late
output at either corner. Every locked row is met except the sum skew of afa4_nab1, afa5_nab1 and afa5_nab2 at ss
(see Settling delay and logic steps below).

.. include:: column_bench_results.rst

Skew, settling delay and energy are the worst over the bench vectors. The static current is the worst over the
row vectors and the VDDL-off currents the worse of the two held vectors, each at the corner given. The energy is
per addition from every supply, with 5 fF on every output.

Energy of the three column types
================================

The figures here come from ``make signoff`` and ``make study`` at 3d8ec59. At tt and NAB 4:

- afa5_nab4 and loa_nab4 take less than the exact column's 339.8 fJ, by 6.1 and 20.4 fJ (2% and 6%).
- afa4_nab4, ama1_nab4 and afa6_nab4 take more, by 20.9, 27.9 and 63.2 fJ.
- Every dual column takes 1.30 (AMA1) to 1.48 (AFA5) times its nominal twin, which has the same approximate
  slices on VDD, 84 to 108 fJ more. VDDL does not pay off at 8 bits.

========= ================ ================= ================= =====================
Kind      Dual (fJ)        Nominal (fJ)      Dual / nominal    Dual against exact
========= ================ ================= ================= =====================
AFA4      360.7            258.4             1.40              +20.9 fJ (+6%)
AFA5      333.7            225.6             1.48              -6.1 fJ (-2%)
AFA6      403.0            306.5             1.31              +63.2 fJ (+19%)
AMA1      367.7            283.8             1.30              +27.9 fJ (+8%)
LOA       319.4            222.7             1.43              -20.4 fJ (-6%)
========= ================ ================= ================= =====================

The nominal columns take 10% (AFA6) to 34% (AFA5 and LOA) less than the exact column, so the saving comes from
the approximate slices and not from the reduced supply.

One rise and one fall of the level shifter cost about 72 fJ with the 5 fF load, against about 117 fJ in the first
generation. A NAB 4 column holds five level shifters and a NAB 1 column two (S[0] and the carry into bit 1), and
the approximate slices save only a few fJ on 1.20 V. At NAB 1 the dual columns take 385.3 (AFA5) to 399.8 fJ
(AFA6), 45 to 60 fJ above the exact column. From NAB 1 to NAB 4 their cost falls in the AFA4 columns (397.7 to
360.7 fJ) and the AFA5 columns (385.3 to 333.7 fJ), while the AFA6 columns stay between 399.8 and 412.2 fJ. At ss
the order is the same: afa5_nab4 (269.4 fJ) and loa_nab4 (258.0 fJ) lie under the exact column's 273.4 fJ, the
other three above it, and every dual column above its nominal twin.

Design review case R5 expected +20 fJ at NAB 1 and +50 to +250 fJ at NAB 4 on a base of 80 to 96 fJ. On the exact
column's 339.8 fJ the columns measure +45 to +60 fJ at NAB 1 and -20.4 to +63.2 fJ at NAB 4.

Hand calculations
=================

``doc/column_handcalc.rst`` sets two figures against sums that need no simulation. The exact column's sum skew is
seven CIN-to-COUT stages from the Liberty plus the difference of two CIN-to-S delays, and the energy per addition
of the exact column and of afa5_nab4 is a Liberty sum over the transitions that the golden model gives for the
same 64 additions. ``tests/test_17_column_handcalc.py`` holds both to the committed results.

Settling delay and logic steps
==============================

Each column's ``step_ns`` in the signoff configurations is at least 1.5 times the worst settling delay that its
bench measures at ss, and ``tests/test_19_column_results.py`` holds the two together. The CI columns at ss in
``make signoff`` at 3d8ec59:

================= ================= ================= =========
Column            Settle (ps)       Skew (ps)         Step (ns)
================= ================= ================= =========
exact             2392.4            1905.6            4
afa5_nab4         3263.8            2485.0            5.5
afa6_nab4         6018.0            5262.5            9.5
================= ================= ================= =========

Every step holds 1.5 times the worst settling delay at ss; some are 0.5 ns above the least multiple of 0.5 ns that
does. The slowest column, afa6_nab4, settles in 6018 ps at ss against its step of 9.5 ns. The bench runs at 25 C and
100 C only. The slices on VDDL are slower at -40 C than at 100 C, so these figures do not bound a dual column's
settling below 25 C.

Three study columns exceed the locked 3000 ps of sum skew at ss in ``make study`` at 3d8ec59, and
``signoff/pending`` lists them:

- afa4_nab1, 3087.6 ps, on the top path A = 0x3F with B from 0x80 to 0x01. The carry that bit 0's generate starts
  crosses daslice_lsbuf_lh, daslice_iso0 and five CMA carry stages to S[6], while S[7] follows B[7] at once. A
  stronger AFA4 carry output brings it under 3000 ps but puts the slice's mismatch over 0.25 on VDD or on VDDL.
- afa5_nab1 and afa5_nab2, 3332.1 and 3052.1 ps, on changes that the search picked (search_skew).

The nearest of the met skew rows is afa4_nab2 at ss, 2834.9 ps against 3000 ps. The skew of the longest-chain change
alone is ``chain_skew_ps``, the figure that ``doc/column_handcalc.rst`` sets against the Liberty.

The slowest change of a column is never the longest chain or a top path. In 38 of the 40 column-bench runs of
``make signoff`` and ``make study`` at 3d8ec59 it is a longest path from the highest start word (the other operand
high where the carries propagate), in one a path from the lowest start word and in one a searched change.

A change's settling delay depends on the vector before it, because the inner nodes of the mirror adders keep charge
from it. ``benches/columns/settle.py`` starts each run from an operating point and steps by 1 ps. Its extracted
table was written again on the netlists of ``signoff extract`` at 3d8ec59, and the bench's worst settling delay at
ss lies 2.2% (afa6_nab4) to 8.8% (loa_nab4_nominal) above its longest chain in every column.
Design review R20 gives the draw's change of the exact column 1515 to 1572 ps at tt after 48 different vectors
before it. The settling tables of ``settle.py`` stay, and ``tests/test_14_column_settle.py`` still holds every step to them.

Planted faults
==============

Two entries of ``signoff/daslice.toml`` plant faults of the boundary and AFA6 cells in a copy and require the
afa6_nab4 bench to fail afa6_nab4_errors. The build runs ``make schematics``, so the column's CDL copies the
patched slice and LVS of the patched column still matches.

- afa6_swap_ab_column uses the AFA6 swap of A and B (generator and CDL). In the CI run at 902c092 the bench found
  50 wrong bits at each corner, and on the vectors with the top paths it finds 165 in ``signoff run
  signoff/daslice.toml`` at e81715d.
- iso_enable_inverted_column uses the inverted isolation enable. With ISO low every low sum and the carry into
  bit 4 stay at 0. The run at 902c092 found 307 wrong bits at each corner, and the one at e81715d 687.

``signoff/daslice_study.toml`` holds one more, afa6_cin_pfet_missing, which leaves the CIN pfet out of the AFA6
carry pull-up (design review case R10) and must fail afa6_nab3_static. The faulty column draws 113 uA at tt and
44.8 uA at ss in the row A = 1, B = 0, CIN = 1, against 5.5 and 36.6 nA intact in ``make study`` at 3d8ec59. With our widths the B pfet wins against the pull-down, so the logic
is wrong in that row too.

All three were caught, the first two in ``signoff run signoff/daslice.toml --only faults`` at 6843821 and the third
in ``signoff run signoff/daslice_study.toml --only faults`` at 68b7230, and all three again in ``signoff run
signoff/daslice.toml`` at e81715d and ``make study`` at 3d8ec59.

A command bench's run is voided by signoff when the command prints a line that starts with "error". The bench
lists each wrong bit as "differs:", so that a column with wrong outputs still gives its figures and fails its rows.
