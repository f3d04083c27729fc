Characterisation
================

Overview
--------

Liberty for the library's flip-flops, jetsam_pufdff_1 and jetsam_dff_1, is written by our own
characteriser, ``python3 -m char`` (folder ``char/``). It reads the flat netlist that ``signoff extract`` writes into
``build/extracted/CELL.spice``, which is the netlist that the sign-off command simulates again in
its arcs check, and the corners of the specification from ``signoff/jetsam.limits.toml``. It
writes ngspice decks with the kit's PSP models (``cornerMOSlv.lib``, section ``mos_tt``,
``mos_ss`` or ``mos_ff``), runs them with one thread each and one run folder a worker, with as
many workers as there are cores, and writes one Liberty file a corner. ``make lib`` runs it into
``build/lib``, and ``make lib-update`` copies the result into ``lib/`` and rewrites the specify
numbers of the Verilog models from the typical Liberty.

The Liberty describes flip-flop mode only. jetsam_pufdff_1 is characterised with PUF_B held high,
has no arc on PUF_B, and PUF_B carries only its capacitance. The sign-off configuration gives the
cell ``legal = "PUF_B"``, so the logic and arcs checks drive it the same way.

Grid and thresholds
-------------------

The grid and thresholds are the kit's, so that every table can be read beside the kit's own.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - delay and slew tables
     - input slew 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns by load 0.001, 0.0234,
       0.039, 0.0648, 0.108, 0.18, 0.3 pF
   * - setup, hold and pulse-width tables
     - 0.0186, 0.51636, 1.263, 2.5074 ns (data slew by clock slew)
   * - delay threshold
     - 50% of VDD on input and output
   * - slew thresholds
     - 20% to 80% of VDD
   * - input waveform
     - a straight ramp whose 20% to 80% time is the table's slew (full swing in slew / 0.6)

Measurements
------------

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - CLK to Q and CLK to Q_N
     - one transient a grid point and output, with the load on that output only: a first clock
       edge stores 0, then the measured edge stores 1 and a third stores 0, so both the rising
       and the falling output are taken from one run
   * - setup and hold of D
     - the smallest offset of D's edge from CLK's at which the flip-flop still stores the right
       value, does not glitch back, and shows at most 10% more CLK to Q delay than with D far
       from the edge; found by a bisection to 2 ps, started from 0 ns with a bracket that doubles
   * - minimum pulse width
     - the wider of the pulses that store a 1 and a 0, by the same criterion; where even a pulse
       as short as the clock ramp itself works (slow slews), the ramp length is written
   * - internal energy
     - energy drawn from VDD over the event's window, less leakage, and less C VDD^2 where the
       event charges the load; a CLK to output event carries the whole energy of the clock edge,
       as in the kit's Liberty
   * - input capacitance
     - charge delivered by the input's source over its edge, divided by VDD, at 0.0966 ns slew;
       the largest over the clock states is written (for D this is CLK low, when the master's
       transmission gate joins D to the latch input)
   * - leakage
     - VDD current in each of the eight states of CLK, D and Q, after 2 us with Gear integration,
       because stacked off devices leave nodes that settle over about a microsecond and the
       trapezoidal currents ring at rest; the cell's figure is their mean

Each setup, hold and pulse-width search runs in one ngspice process in pipe mode, which loads the
circuit once and alters the two sources between runs. A search's sequence of runs depends only on
its own results, so every build writes the same numbers.

Checks
------

The sign-off command's logic, liberty and arcs checks simulate the cell again at every corner.
The characteriser's own parts have tests in ``tests/test_char.py`` (threshold crossings and
delays on ramps worked out by hand, the sense of each edge, the boundary search against a known
boundary and one just past its range, worst picks in both orders, and netlists, logs, decks and
limits files that must stop a run). ``tests/test_char_ngspice.py`` compares the input capacitance
of D from the transient's charge with a hand sum of the gate and wiring capacitance read from the
extracted netlist (Meyer's 2/3 of Cox W L for the inverter gates, half of Cox W L for the
conducting transmission gate, two overlaps a device, junctions left out); they must agree within
20%. The sign-off command does not simulate PUF_B's capacitance, because no input sequence that
``legal = "PUF_B"`` allows moves it, so the same file holds the transient's charge on PUF_B
(CLK high) against the mean of ngspice's small-signal capacitance at 13 bias points from 0 to
1.2 V; they must agree within 15%.
