================
Characterisation
================

The Liberty files in ``lib/`` come from our own characteriser
(``daslice/characterize``, run by ``make lib``). It simulates the netlists that
``signoff extract`` writes from the layouts, with the kit's combined device
models, so that signoff's arcs check, which simulates the same netlists, sees
the same cell. The corners and supplies are read from the signoff
configurations and their locked limits, and the input swings from their
``levels`` entries.

.. list-table::
   :header-rows: 1

   * - Liberty
     - Cells
     - Process, temperature
     - VDD
     - Other levels
   * - ``daslice__tt_025C_1v80.lib``
     - all eight
     - tt, 25 C
     - 1.80 V
     - VDDL 1.20 V
   * - ``daslice__ss_100C_1v60.lib``
     - all eight
     - ss, 100 C
     - 1.60 V
     - VDDL 1.08 V
   * - ``daslice_low__tt_025C_1v20.lib``
     - the five approximate slices
     - tt, 25 C
     - 1.20 V
     - A and B swing to 1.80 V
   * - ``daslice_low__ss_100C_1v08.lib``
     - the five approximate slices
     - ss, 100 C
     - 1.08 V
     - A and B swing to 1.60 V

In the low libraries the slice's VDD pin is the column's VDDL. A and B come
from the full-swing part of the column, so they carry ``input_signal_level``
VDDH, and only CIN swings to the slice's own supply.

Method
======

We run one ngspice session for each input pin and corner. The grid of input
slew (0.01, 0.05, 0.2 and 0.8 ns, 20 to 80%) and output load (1, 5, 12 and
30 fF) is simulated as 16 instances side by side in that deck, each with its
own supply sources so that energy is measured for each instance. The driver
is a straight ramp, as in signoff's check. Every state of the other inputs
and both edges of the pin follow in sequence, each as a transient of its own
that starts from the operating point of its state.

- Delay runs from the input at half its swing to the output at half of VDD.
  A table entry is the slowest delay over the side states in which the pin
  moves that output, and the transition table takes the slowest 20 to 80%
  time in the same way. An arc carries no ``when``.
- Internal energy is the energy drawn from every supply over the 4 ns window
  (10 ns where a supply is under 1.5 V), less leakage and, where an output
  rises, its load's C V^2. An edge that moves two outputs gives each half.
  Edges that move no output give the input pin's own internal power.
- Pin capacitance is the charge that the driver delivers over the swing, at
  50 ps and 5 fF, averaged over the side states, for rise and fall apart.
- Leakage is an operating point for every input state with gmin at 1e-15, and
  ``cell_leakage_power`` is the mean over states.
- A run fails, with the cell, pin, edge, state and grid point in its message,
  when an output is more than 2% of its swing from its rail before it toggles
  or at the end of its window, or does not cross 20, 50 and 80% of its swing.
  An ngspice error, a missing netlist, a garbled data file or a missing
  leakage state fails it too.

Each transient starts from an operating point because a stack node that floats
in a state otherwise carries its charge over from the edge before. An earlier
version of the characteriser ran all edges of a pin in one transient. On
daslice_afa4, where A toggling with B low and CIN high moves no output, it
gave 0.14 fJ for the rise plus fall energy at 10 ps and 1 fF, and signoff's
arcs check, which starts from operating points, measured 6.7 fJ and failed
the entry. That trial is not part of the repository.

The kit's ``.lib`` file is not read by ngspice in our decks. Its section for
the corner's process is copied in, which gives the same models and saves the
seconds ngspice takes to scan the whole file for a section.

Multi-supply attributes
=======================

.. list-table::
   :header-rows: 1

   * - Cell
     - pg_pin
     - Attributes
   * - Slices
     - VDD (primary_power), VSS (primary_ground)
     - related_power_pin VDD on every pin
   * - daslice_lsbuf_lh
     - VDDL and VDD (primary_power), VSS (primary_ground)
     - is_level_shifter, level_shifter_type LH, input and output voltage
       ranges; std_cell_main_rail on VDD, the supply of X; A has
       related_power_pin VDDL and level_shifter_data_pin; X has
       related_power_pin VDD and power_down_function (!VDDL+!VDD+VSS)
   * - daslice_iso0
     - VDD (primary_power), VSS (primary_ground)
     - is_isolation_cell; ISO is isolation_cell_enable_pin and A
       isolation_cell_data_pin

Verilog models
==============

The specify block of each model is written by
``python -m daslice.characterize.specify`` from the typical Liberty, with each
arc's rise and fall delay at 50 ps and 5 fF. The models in ``cells/CELL/`` take
``daslice__tt_025C_1v80.lib``. The approximate slices also have a model for
the low rows in ``cells/CELL/low/``, whose delays come from
``daslice_low__tt_025C_1v20.lib``, and ``signoff/daslice_low.toml`` reads those.
Signoff's rebuilt check holds both sets to what ``make verilog`` writes.

Results
=======

The figures below come from ``.ci/run`` on a clean clone at 2a19e84, on eight
cores.

- ``make lib`` took 71 s wall and 539 core-seconds for ``daslice`` and 38 s
  wall and 263 core-seconds for ``daslice_low``, 802 core-seconds in all
  against a budget of 900, as the characteriser prints them (ngspice
  included).
- Signoff's arcs check passed all 484 items of ``signoff/daslice.toml`` and
  all 298 of ``signoff/daslice_low.toml``. Against its own ngspice runs our
  delays lie within 0.44%, our slews within 3.2%, our pin capacitances within
  4.6% and our leakage within 0.05%, and every energy item is within its
  bound. Liberty, logic and rebuilt pass in both configurations.
- ``make lib_check`` simulated daslice_afa6 from A at 50 ps and 5 fF in a
  hand-made deck with finer steps, which carries each side state over from
  the one before instead of starting from an operating point.

.. list-table::
   :header-rows: 1

   * - Output, edge
     - Figure
     - Slowest side state (B, CIN)
     - Hand-made deck
     - Liberty
     - Ratio
   * - COUT fall
     - delay
     - 10
     - 179.9 ps
     - 181.2 ps
     - 0.993
   * - COUT fall
     - slew
     - 10
     - 59.2 ps
     - 60.7 ps
     - 0.975
   * - COUT rise
     - delay
     - 10
     - 194.6 ps
     - 194.9 ps
     - 0.999
   * - COUT rise
     - slew
     - 10
     - 106.1 ps
     - 106.4 ps
     - 0.998
   * - S fall
     - delay
     - 10
     - 323.6 ps
     - 323.6 ps
     - 1.000
   * - S fall
     - slew
     - 00
     - 73.1 ps
     - 73.4 ps
     - 0.997
   * - S rise
     - delay
     - 10
     - 327.3 ps
     - 334.9 ps
     - 0.977
   * - S rise
     - slew
     - 10
     - 83.0 ps
     - 83.1 ps
     - 0.999

Each figure must lie within 3%. The check catches swapped COUT edges (8% apart)
and swapped slews, but not swapped S delays, which lie within 3.5% of each
other. The S rise delay differs most. The earlier version of the
characteriser, which also carried each state over from the one before, gave
327.6 ps there.

Not done
========

- Arcs carry no ``when``. A non-unate arc such as daslice_cma's A to S gives
  the slowest side state's delay for both edges of A.
- Internal energy is averaged over side states and split equally between the
  outputs that toggle together, so one edge's energy in a given state can be
  off by more than the average.
- The grid has four slews and four loads. The kit's Liberty has seven of each.
- Users of the kit's level shifter report that its Liberty lacks
  ``std_cell_main_rail``, a ``contention_condition`` and the bias pins that
  its pg_pins name (skywater-pdk issues 58 and 183). Ours marks VDD as the main
  rail, which OpenSTA and signoff's liberty check read without complaint. A
  ``contention_condition`` belongs to a differential level shifter, whose two
  data pins can disagree; ours derives both latch inputs from A inside the
  cell, so no pin state gives contention. The cell ties its wells to VDDL and
  VDD inside and has no bias pins in its LEF or CDL, so its pg_pins name no
  ``related_bias_pin``.
- The level shifter's ``input_voltage_range`` (1.08 to 1.20 V) is what the
  two corners characterise, and VDDL must stay within it. The boundary bench
  runs the cell with VDDL at 0.90 V with nominal devices only; under device
  mismatch it can fail to switch there. A sweep over VDDL comes with the next
  release.
- The corners are at 25 C and 100 C, and no cell is characterised colder.
  The slices on VDDL are slower at -40 C than at 100 C, so ss at 100 C is not
  the slowest case of the low domain, and a design that runs below 25 C needs
  its own characterisation.
