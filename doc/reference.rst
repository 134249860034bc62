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
