=============================
Synthesised reference adders
=============================

Each reference is the same 8-bit adder as one of our columns, synthesised into sky130_fd_sc_hd and placed and
routed by OpenROAD-flow-scripts on sky130hd. We measure it after extraction in the same ngspice session as our
extracted column, on the column bench's vectors, so that both see exactly the same inputs, loads and models.

========================= ================================= ===================================================
Reference                 Synthesised from                  Compared with
========================= ================================= ===================================================
ref_rca8_exact            daslice_rca8_exact                daslice_rca8_exact
ref_rca8_afa4_nab4        daslice_rca8_afa4_nab4_nominal    daslice_rca8_afa4_nab4_nominal
ref_rca8_afa5_nab4        daslice_rca8_afa5_nab4_nominal    daslice_rca8_afa5_nab4_nominal
ref_rca8_afa6_nab4        daslice_rca8_afa6_nab4_nominal    daslice_rca8_afa6_nab4_nominal
ref_rca8_ama1_nab4        daslice_rca8_ama1_nab4_nominal    daslice_rca8_ama1_nab4_nominal
ref_rca8_loa_nab4         daslice_rca8_loa_nab4_nominal     daslice_rca8_loa_nab4_nominal
========================= ================================= ===================================================

A synthesised adder has one supply, so each kind is represented by its single-supply column, which has the
dual column's function with ISO low. The dual columns run the same 64 random additions in their own column
bench, so their energy can be set beside the reference's from ``doc/column_bench_results.rst``.

Flow
====

``python -m daslice.reference sources NAME`` writes the column's structural Verilog with its top renamed to the
reference's name, followed by the function model of each slice it instantiates with the specify block left out.
The top is renamed so that the reference and our column can share one deck. ``make reference`` runs the flow for
all six references side by side, each in its own folder ``build/reference/NAME``, with the configuration in
``flow/reference/``:

- ``constraint.sdc`` times every input-to-output path against a virtual clock of 1.5 ns with no input or
  output delay. 1.5 ns is the settling delay of our exact column at tt in its column bench (run at e80a0d9),
  so each reference is synthesised to meet what our exact column meets. Every input is driven by
  sky130_fd_sc_hd__buf_4 and every output drives 5 fF.
- The platform's map of full adders onto the kit's fa cells is switched off. With it, the exact reference was
  a chain of fa_1 and fa_2 cells with inverters between them, which OpenSTA put at 2.80 ns at tt in a run of
  this configuration. Without it, ABC maps the sum and carry logic into gates and the flow meets 1.5 ns.
- No port buffers. The reference stands for an adder inside a datapath, as our column does, and the SDC's
  drivers and loads stand for its neighbours.
- A utilisation of 30%, an aspect ratio of 1, a placement density of 0.60 and the router's seed 1 are fixed.
- ``pdn.tcl`` is our own power grid. The platform's puts its first met4 strap 13.6 um into the core, which
  does not fit a core under 30 um wide, so ours repeats the met4 and met5 straps every 13.6 um from 3.4 um
  in.

Signoff
=======

``signoff/reference.toml`` is a block configuration on sky130hd, and ``make reference`` runs it on each
reference with ``-D variant=NAME``. It runs only the checks that fit a combinational fragment of a datapath:

========================= =============================================================================
Group                     Checks run
========================= =============================================================================
decks                     drc (the kit's KLayout deck), lvs (Magic's extraction against the routed database)
layout                    placement, macros, grid, antenna, routing
logic                     size, structure, equiv (final netlist against synthesis), rtl (final netlist
                          against the generated Verilog)
========================= =============================================================================

The rest is left out, for these reasons:

- **function** needs a Verilator testbench of the block. The reference's function is judged bit by bit in the
  comparison bench, at both corners, after extraction.
- **timing** is written for a clocked top level. It asks for a buffer on every port, derates, clock
  uncertainty and port budgets against a real clock, and holds the slack at ss. A reference has no register,
  no ports of its own and a target taken from tt. Its delay is measured in the comparison bench and
  cross-checked with OpenSTA below.
- **power** and **ir** need the function group's workload. Energy is measured in the comparison bench and
  cross-checked with OpenSTA's report_power below.
- **crossings** needs a clock that reaches a register, and **frozen** has no earlier layout to hold to.
- **project** (lock, goals, faults, rebuilt, record) was not run on the references. None of their limits is
  locked, they have no goal or planted fault, and nothing of theirs is committed but the configuration.

ref_rca8_afa5_nab4 and ref_rca8_loa_nab4 leave CIN unread, because an AFA5 or LOA bit 0 takes no carry in.
Their own files in ``signoff/reference/`` list that under ``[[allow]]``, and the other four list nothing.

Extraction
==========

``python -m daslice.reference extract NAME`` runs Magic with ``flow/reference/extract.tcl`` on the routed GDS.
The options are those that ``signoff extract`` uses for our cells: capacitance only (``extract no
resistance``, ``ext2spice cthresh 0``) and a flat netlist in LVS form. The flow writes its pin labels without
port marks, so the script makes every label of the top cell a port. Magic extracts the kit's cells and the
routing in one hierarchy, so the capacitance between a cell and the wires over it is counted. The netlist
must hold exactly the column's 28 ports (A, B, CIN, COUT, S, VDD and VSS) and transistors.

Comparison bench
================

``benches/reference/bench.py`` is a command bench of ``signoff/daslice_study.toml`` on our column, named
``compare_exact``, ``compare_afa4`` and so on. It includes signoff's extracted netlist of our column and
Magic's netlist of the reference, and drives both from the same ideal sources with the column bench's timed
vectors for a single-supply column: the row vectors, the longest chain rising and falling, and the 64 random
additions, 10 ns each with 50 ps ramps. Each adder has its own VDD source and 5 fF on every output. The bench
judges each adder with the column bench's own functions and prints, for our column (``col_``) and the
reference (``ref_``):

================== ===========================================================================================
Figure             Meaning
================== ===========================================================================================
output_errors      output bits that differ from the golden model at a strobe
settle_ps          worst settling delay, input at VDD/2 to the last VDD/2 crossing of the last toggling output
sum_skew_ps        worst spread of the last crossings of the toggling sum outputs within one vector
energy_fj          energy from VDD over the 64 random additions, per addition, leakage included
area_um2           our column's area from its committed LEF (signoff's lef check holds it to the layout)
core_area_um2      the reference's core area, from signoff's placement check
die_area_um2       the reference's die area, from the same
cell_area_um2      the area of the reference's placed cells, without fill and taps, from the same
placed_cells       the reference's placed cells, without fill and taps
================== ===========================================================================================

The ratios are ours over the reference's: ``settle_ratio``, ``sum_skew_ratio``, ``energy_ratio``,
``area_ratio`` (against the core area) and ``cell_area_ratio`` (against the placed cells). ``ref_output_errors``
and ``col_output_errors`` are rows of the project with a maximum of 0, and every other figure is a stretch row.
A ratio row has a maximum of 1, so it shows where our column loses.

``python benches/reference/results.py --study-run "..."`` writes ``benches/reference/results.csv`` and the
table below from the spec values of the study run.

Results
=======

.. include:: reference_results.rst

In ``make study`` at 3d8ec59 every reference gives 0 output errors at tt and ss, and so does every column in the
same session. Our columns' settling delay, skew and energy in the comparison session lie within 0.6% of their own
column bench in the same run, which ``tests/test_22_reference_results.py`` holds to 2%. None of the compared
columns holds a level shifter.

Finding
=======

The figures are those of ``make study`` at 3d8ec59, and for the dual-supply columns those of their own column
bench in ``make signoff`` and ``make study`` at the same commit. Our single-supply columns beat their references
on energy per addition and on the routed area, and lose on delay.

- **Energy.** Our column takes less energy than its reference for five of the six kinds, at both corners:
  exact 0.68 (340 against 498 fJ at tt), AFA6 0.62, AMA1 0.75, AFA4 0.89 to 0.91 and LOA 0.95 to 0.97. AFA5 is
  level, 1% above its reference at tt and 3% at ss. The references glitch where our slices do not, which is most of
  the gap between the bench and report_power above.
- **Area.** Every column is 275.3 um2. Against the reference's core at 30% utilisation, our column takes 0.22
  (AFA6) to 0.44 (AFA5) of the area. Against the reference's placed cells alone, it is smaller for exact
  (0.85) and AFA6 (0.81), level for AMA1 (1.02), and larger for AFA4 (1.40), LOA (1.72) and AFA5 (1.88),
  whose four low bits synthesise to a few gates.
- **Delay.** Every reference settles sooner than our column, at both corners. Our settling delay is 1.07 to
  1.17 times the reference's for LOA, AFA4 and AFA5, 1.21 to 1.23 for exact, 1.48 to 1.51 for AMA1 and 1.78
  to 1.82 for AFA6. The sum skew follows, 1.15 to 2.31 times the reference's. Since design review R20 the
  bench's longest paths and searched changes reach the references' slower paths too: their settling delays
  rose by up to 13.5% (AFA6 at ss; AMA1's not at all), to 0.98 to 1.01 of OpenSTA's worst at tt. The references were synthesised to 1.5 ns at tt and restructure the carry logic freely, while
  our columns ripple through every slice.

The dual-supply NAB4 columns put the low bits on VDDL behind the second-generation level shifter. They settle in
1.95 (LOA) to 3.82 (AFA6) times their reference's delay. On energy they split by kind:

- AFA6 takes 0.81 to 0.82 of its reference's energy. Its reference is the largest of the approximate ones, 44
  placed cells against 21 to 35.
- AMA1 takes 0.96 at both corners.
- AFA4 takes 1.24 to 1.26 times its reference's energy, LOA 1.36 to 1.38 and AFA5 1.49 to 1.51.

VDDL still does not pay off against synthesis, because each dual column takes more energy than our single-supply
column of its kind, whose ratio to the same reference is 0.62 (AFA6) to 1.03 (AFA5). Every ratio that favours the
reference is listed as a ``miss:`` row in ``signoff/pending``.

OpenSTA cross-check
===================

The bench's settling delay and energy of each reference are checked at tt against OpenSTA on the flow's own
views. ``make reference-sta`` (the last step of ``make study``) runs ``benches/reference/sta.py``, which reads
the flow runs as they stand and writes ``benches/reference/sta.csv``. For each reference:

- OpenSTA reads the kit's tt Liberty (sky130_fd_sc_hd__tt_025C_1v80), ``6_final.v``, ``6_final.sdc`` and
  ``6_final.spef``. Every driver must be annotated from the SPEF, except CIN of afa5 and loa, which no cell
  reads. ``report_checks`` gives the slowest path to a rising output and the slowest to a falling one, and the
  slower of the two is the worst delay. It includes the SDC's buf_4 at the input port, which ``sta.csv`` also
  gives on its own as ``drive_ps``.
- Icarus simulates ``6_final.v`` on the kit's functional models (``-DFUNCTIONAL``) with the column bench's
  vectors for the reference's column, 10 ns each, and every sum word must match the golden model. The VCD
  opens 1 ps before the first random edge, because Icarus writes the values of ``$dumpvars`` at the end of its
  time step, and closes 10 ns after the last random edge.
- OpenSTA reads the VCD (``read_vcd -scope reference_bench/adder``) and every pin must be annotated from it.
  The energy per addition is the total of ``report_power`` times the 640.001 ns window, over 64.

``UNIT_DELAY`` is defined empty. In this kit it only delays the flip-flop and latch primitives, and a run with
``-DUNIT_DELAY=#1`` gave the same VCD as one without it. Every cell therefore switches in zero time, so the
activity holds no glitch and each net toggles at most once per addition.

``make reference-crosscheck`` runs ``benches/reference/crosscheck.py``. It divides the bench's ``ref_settle_ps``
and ``ref_energy_fj`` at tt from ``benches/reference/results.csv`` by the STA figures, and each ratio must lie in
its band. ``tests/test_21_reference_sta.py`` holds the committed tables to the same bands.

================ ============== =========================================================================
Ratio            Band           Side of 1 and why
================ ============== =========================================================================
settle / STA     0.85 to 1.03   below, because STA adds the buf_4 drive and takes its slowest path
                                whether any bench vector runs it or not
energy / power   1.05 to 1.35   above, because the bench draws every glitch from VDD and the STA
                                activity has none
================ ============== =========================================================================

The two sides also differ in their models. STA works on the Liberty's tables with the flow's SPEF of the
routing. The bench works on the transistors of Magic's extraction of the whole GDS, driven by ideal 50 ps
ramps. A factor of 2 on either figure leaves its band. A rise delay taken for a fall, or the reverse, leaves the
settling band on afa4, afa5, ama1 and loa, whose two edges lie 7 to 11% apart. On exact, whose edges lie 2.6%
apart, and on afa6 it stays inside the band. There the check of ``sta.csv`` itself catches it, because the
worst delay must be the slower of ``sta_rise_ps`` and ``sta_fall_ps`` and carry that edge.

The STA figures come from ``sta.py`` reading the flow runs at 822306e, after ``make reference`` in ``make study`` at
f450b7f. Every run's ``6_final.v``, ``.spef`` and ``.sdc`` hash to the values of the runs at aac58a8 (without the
SPEF's date line), so the flow repeats, and the delays and paths are those of aac58a8. Every figure equals that
of ``sta.py`` at f50784f on the flow step of ``make reference`` run at 6a1bdea, where ``report_power``'s energy had
moved by up to 1.1 fJ against aac58a8, because the activity window starts from the search's last vector. The
bench figures are those of ``make study`` at 3d8ec59, and ``sta.py`` read the same figures again after it.

================== ====== ====== ===== ========== ========== =============== =========== ======= =======
Reference          Start  End    Edge  STA (ps)   Drive (ps) Bench (ps)      Ratio       Power   Bench
                                                                                         (fJ)    (fJ)
================== ====== ====== ===== ========== ========== =============== =========== ======= =======
ref_rca8_exact     CIN    S[7]   rise  1287.5     31.7       1258.5          0.977       419.6   498.2
ref_rca8_afa4_nab4 A[4]   COUT   fall  993.8      31.6       989.3           0.996       241.8   290.2
ref_rca8_afa5_nab4 A[4]   COUT   fall  995.6      29.9       992.7           0.997       186.5   223.6
ref_rca8_afa6_nab4 B[0]   COUT   fall  1018.9     25.4       998.9           0.980       431.8   495.7
ref_rca8_ama1_nab4 CIN    COUT   fall  1035.0     19.6       1044.2          1.009       315.8   381.3
ref_rca8_loa_nab4  A[4]   COUT   fall  987.3      30.0       983.4           0.996       197.0   234.0
================== ====== ====== ===== ========== ========== =============== =========== ======= =======

The energy ratios, bench over report_power, are 1.19, 1.20, 1.20, 1.15, 1.21 and 1.19 in the same order.
Every ratio lies in its band, and ``make reference-crosscheck`` reports the same. Internal and switching power
each make about half of the report_power figure, and leakage 0.5 to 1.2 aJ per addition.

Every reference meets the SDC's 1.5 ns at tt in STA, with 213 to 513 ps to spare. Only on exact and ama1 does
a bench vector run STA's path from its start port alone (the longest chain, falling). On afa4, afa5, afa6 and
loa none does, because the bench's longest chain and longest paths start at A[3] or at bit 0 and STA's worst
paths start at A[4] or B[0]. Before design review R20 the bench's settling delay of those four references read
5 to 12% short of STA's worst. With the longest paths and the searched changes it reads 0.4 to 2% short, so
their settle ratios against our columns can still read a little high.

In a run outside ``sta.py``, not kept in the repository, the same Icarus testbench on the kit's timing models
with OpenSTA's SDF of each reference raised report_power by 8% (loa) to 21% (exact), and the bench then read
0.98 to 1.09 of it. Most of the energy gap is therefore glitching, which the zero-delay activity leaves out.
