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
in a state otherwise carries its charge over from the edge before. On
daslice_afa4, A toggling with B low and CIN high moves no output, and such a
carried-over node put the rise plus fall energy at 0.1 fJ, against 7.1 fJ from
operating points (the value that signoff's check expects).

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
       ranges; A has related_power_pin VDDL and level_shifter_data_pin; X has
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
