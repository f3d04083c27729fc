Characterisation
================

Overview
--------

Liberty for the library's flip-flops, jetsam_pufdff_1 and jetsam_dff_1, is written by our own
characteriser, ``python3 -m char`` (folder ``char/``). It reads the flat netlist that ``signoff
extract`` writes into ``build/extracted/CELL.spice``, which is the netlist that the sign-off
command simulates again in its arcs check, and the corners of the specification from
``signoff/jetsam.limits.toml``. It writes ngspice decks with the kit's PSP models
(``cornerMOSlv.lib``, section ``mos_tt``, ``mos_ss`` or ``mos_ff``), runs them with one thread
each and one run folder a worker, with as many workers as there are cores, and writes one Liberty
file a corner. Each worker keeps one ngspice process in pipe mode for as long as it works on one
cell at one corner: the models and the cell are loaded once, and every run alters the input
sources and output loads and runs a transient. ``make lib`` runs it into ``build/lib``, and ``make
lib-update`` copies the result into ``lib/`` and rewrites the specify numbers of the Verilog
models from the typical Liberty.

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
       and the falling output are taken from one run; longest time step 5 ps up to 0.0234 pF,
       10 ps above, and 0.05 ns a pF above 0.2 pF (15 ps at 0.3 pF)
   * - setup and hold of D
     - the smallest offset of D's edge from CLK's at which the flip-flop still stores the right
       value, does not glitch back, and shows at most 10% more CLK to Q delay than with D far
       from the edge (the search's first run); found by a bisection to 2 ps in a bracket that
       doubles from a start. A table is searched point by point in row order (data slew by clock
       slew), the first point from 0 ns in 40 ps steps and each further one from what its
       neighbours found (the point before it in its row moved by the change between the two
       rows above, or the row's or column's own trend at the edges) in 10 ps steps
   * - minimum pulse width
     - the wider of the pulses that store a 1 and a 0, by the same criterion; where even a pulse
       as short as the clock ramp itself works (slow slews), the ramp length is written. Each
       clock slew after the first starts from the margin over the ramp that the one before it
       needed
   * - internal energy
     - energy drawn from VDD over the event's window, less leakage, and less C VDD^2 where the
       event charges the load; a CLK to output event carries the whole energy of the clock edge,
       as in the kit's Liberty. Input events: one transient a slew, longest step 10 ps
   * - input capacitance
     - charge delivered by the input's source over its edge, divided by VDD, at 0.0966 ns slew;
       the largest over the clock states is written (for D this is CLK low, when the master's
       transmission gate joins D to the latch input)
   * - leakage
     - VDD current in each of the eight states of CLK, D and Q, after 2 us with Gear integration,
       because stacked off devices leave nodes that settle over about a microsecond and the
       trapezoidal currents ring at rest; longest step 10 ns; the cell's figure is their mean.
       These runs, with their own integration method, each take a process of their own

A table's searches run in order in one task, so the starts and with them every result depend only
on the cell and the corner, and every build writes the same numbers. A run does not depend on
the runs before it in the same process: ``tests/test_char_ngspice.py`` runs a capture alone and
after a delay, a pulse and a hold run in one session, and the columns must be identical.

Where the core-seconds go
-------------------------

The characteriser charges every ngspice process's core-seconds (user and system, read from the
kernel) to the kind of measurement that ran it, and writes the split for each cell and corner
into its summary (``split`` in ``doc/runs/char_jetsam.json``). A probe, one process that only
loads the models and the cell and runs 2 ps, gives the start-up that each process pays.

Before the present characteriser every delay, input and leakage run and every search took a process of its own
(a search then ran its transients in one pipe-mode session), and each search started from 0 ns in
40 ps steps. Split of that characteriser (commit 87d212f plus the accounting), ``python3 -m char
--jobs 3`` beside a clean-clone ``.ci/run``, core-seconds with the runs in brackets; start-up is
the probe times the processes of the kind (0.39 s a process for jetsam_pufdff_1 at the typical
corner):

.. list-table::
   :header-rows: 1

   * - kind
     - jetsam_pufdff_1, typ / slow / fast
     - jetsam_dff_1, typ / slow / fast
   * - delay tables (98 runs)
     - 125 / 152 / 128
     - 103 / 94 / 76
   * - setup searches (32)
     - 104 / 111 / 104 (372 / 388 / 348 runs)
     - 97 / 90 / 60 (362 / 384 / 330 runs)
   * - hold searches (32)
     - 111 / 102 / 99 (348 / 364 / 316 runs)
     - 90 / 68 / 60 (316 / 334 / 298 runs)
   * - pulse-width searches (16)
     - 47 / 44 / 35 (98 / 98 / 98 runs)
     - 26 / 24 / 20 (98 / 94 / 100 runs)
   * - input energy and capacitance (7 runs)
     - 30 / 27 / 23
     - 14 / 13 / 14
   * - leakage (8 runs)
     - 15 / 14 / 10
     - 9 / 9 / 8
   * - of these, process start-up (193 processes)
     - 75 / 76 / 66
     - 62 / 60 / 42
   * - total
     - 433 / 450 / 399
     - 339 / 297 / 238

So the searches took about 60% and the delay tables about 30%; a sixth of all went on loading the
models and the cell. The changes, each in the characteriser's own code with tests:

.. list-table::
   :header-rows: 1

   * - means
     - what it saves
   * - one pipe-mode session a worker, kept while the cell and corner stay the same, with every
       input a PWL source and every output a capacitor altered run by run
     - the start-up of all but 8 processes a cell and corner (leakage keeps its own processes,
       for Gear integration)
   * - searches in table order, each started from its neighbours' values in 10 ps steps; pulse
       widths started from the margin over the ramp that the slew before needed, and a point
       the search comes back to not run again
     - a fifth to a third of the setup and hold runs, a fifth of the pulse-width runs
   * - one push-out reference a clock slew for a setup or hold table (a capture with D at the
       passing end, at the fastest data slew), and a search that runs the passing end only when
       its bracket grows to it
     - about a tenth of the setup and hold runs
   * - longest steps that follow the circuit: 10 ps for the input runs (5 ps before), 10 ns for
       the settled leakage states under Gear (1 ns), and 0.05 ns a pF for loads over 0.2 pF
       (15 ps at 0.3 pF, 10 ps before)
     - about half of the input and leakage runs' cost and a little of the delay tables'
   * - the window after a capture's last edge cut from 1.5 to 1.2 ns at 1.2 V (scaled by the
       square of 1.2 V over VDD), which still leaves 0.46 ns beyond 1.1 times jetsam_pufdff_1's
       CLK to Q into 1 fF with the fastest clock at the slow corner (the window starts at the end
       of the clock's ramp, so slower clocks leave more)
     - a few percent of every search run; the Liberty written with 1.2 and 1.5 ns is identical

Each means was checked against the runs before it: the sessions gave the same Liberty of
jetsam_dff_1 at the typical corner to the last digit; the 10 ps input step moved the input
energies by at most 0.012 fJ and the capacitances by at most 0.0006 fF, and the 10 ns leakage
step the leakage by less than 0.01% (jetsam_pufdff_1, slow corner); the 15 ps step at 0.3 pF put CLK to Q
0.9 ps from a run with 1 ps steps at the fast corner, where the old 10 ps step was 0.25 ps from
it, and 30 ps put it 6.3 ps off, so 30 ps was not taken. A 30 ps step for the capture runs would
have saved another fifth to a quarter of the searches, but it moved CLK to Q into 1 fF by about 1% and with it
the setup and hold at slow data slews by up to 50 ps, so the capture runs keep 20 ps.

After, ``make lib-update`` on the final code (8 workers, ``doc/runs/char_jetsam.json``; the
split is in the same file):

.. list-table::
   :header-rows: 1

   * - kind
     - jetsam_pufdff_1, typ / slow / fast
     - jetsam_dff_1, typ / slow / fast
   * - delay tables
     - 109 / 109 / 87
     - 74 / 75 / 58
   * - setup searches
     - 56 / 62 / 42 (240 / 232 / 226 runs)
     - 44 / 45 / 31 (236 / 242 / 226 runs)
   * - hold searches
     - 71 / 77 / 55 (254 / 266 / 248 runs)
     - 51 / 54 / 40 (262 / 278 / 248 runs)
   * - pulse-width searches
     - 25 / 27 / 20 (79 / 82 / 76 runs)
     - 16 / 16 / 15 (77 / 75 / 76 runs)
   * - input energy and capacitance
     - 13 / 12 / 10
     - 6 / 8 / 6
   * - leakage
     - 4 / 4 / 3
     - 3 / 3 / 2
   * - session start-up (8 processes) and probe
     - 2 / 2 / 2
     - 2 / 2 / 2
   * - total
     - 280 / 293 / 219
     - 195 / 202 / 155

Against the Liberty of the characteriser before (commit 87d212f), the largest changes at the three corners are 0.8 ps
(0.09%) in CLK to Q, 0.1 ps in the output slews, 0.41% in internal energy, 0.02% in input
capacitance, 0.04% in leakage, none in the pulse widths, and 2.5 ps in one hold entry (a search
from another start ends in another 2 ps bracket). One entry moved more: setup of D rising of
jetsam_dff_1 at the fast corner, fastest data slew and slowest clock slew, moved from -193.75 to
-236.25 ps. There the CLK to Q of a capture stays within 3 ps of the 10% push-out limit over some
60 ps of offset, and the test is not monotonic: with the 20 ps step, offsets of -228.75 and
-193.75 ps pass and -238.75, -208.75 and -200 ps fail. A bisection finds one of the crossings,
and the start decides which. The push-out criterion is not well defined at such a point; the
table's other entries did not show it in this comparison.

The shared push-out reference (the last row of the means) was compared with the Liberty just
before it (commit c07a953): CLK to Q, slews, energies, capacitances, leakage and pulse widths are
unchanged to the last digit, and setup and hold entries moved by at most 2.5 ps (two search
steps; hold of D rising of jetsam_pufdff_1 at the typical corner and of D falling at the slow
corner). The passing end's CLK to Q that each search measured against before differs across
the data slews by at most 0.09 ps (jetsam_dff_1, typical corner).

This machine's speed varies from run to run: the probe, which does the same work in every run,
took 0.17 to 0.44 s over the runs listed here, and runs of the same code gave different
totals (core-seconds, 8 workers, final code unless noted):

.. list-table::
   :header-rows: 1

   * - run
     - jetsam_pufdff_1, typ / slow / fast
     - jetsam_dff_1, typ / slow / fast
   * - ``make lib-update``, committed summary (shared push-out reference)
     - 280 / 293 / 219
     - 195 / 202 / 155
   * - ``make lib-update`` before the shared push-out reference (commit c07a953)
     - 255 / 315 / 326
     - 186 / 220 / 168
   * - ``make lib-update``, the run before that (window 1.5 ns)
     - 297 / 258 / 232
     - 194 / 180 / 120
   * - ``python3 -m char --corners slow_1p08V_125C``, window 1.5 ns and 1.2 ns
     - - / 228 and 212 / -
     - not run

jetsam_dff_1 stays within the 300 core-seconds a corner that *jetsam-slice architecture*
(Budgets) allows a flip-flop in every run; jetsam_pufdff_1 did in the committed run, and before
the shared push-out reference it did in some runs and not in others.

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

The searches' second method is in the same file: setup of D rising and hold of D falling of
jetsam_dff_1 at one point (0.516 ns on D and on CLK, typical corner), searched as a table does
(a start 7 ps off, 10 ps steps), against a fresh single-point search from 0 ns in 40 ps steps.
They gave 35.75 against 35.0 ps and -38.0 against -38.75 ps and must agree within 3 ps; the other
edge's value at that point (93.75 and 36.25 ps) must lie more than 6 ps away, so that a swapped
edge or a factor of 2 would show. ``tests/test_char.py`` holds the cost accounting: runs and
session runs charged to their kind, a session's loading to start-up, and a split without exactly
one probe failing.
