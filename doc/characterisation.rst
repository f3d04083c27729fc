Characterisation
================

Overview
--------

Liberty for the library's flip-flops, jetsam_pufdff_1 and jetsam_dff_1, is written by our own
characteriser, ``python3 -m char`` (folder ``char/``), which also takes combinational cells
(*Combinational cells* below) on the same ``--cells`` list and writes them into the same library.
It reads the flat netlist that ``signoff extract`` writes into ``build/extracted/CELL.spice``, which is the netlist that the sign-off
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
       10 ps above, and 0.05 ns a pF above 0.2 pF (15 ps at 0.3 pF). Each edge's window after
       the clock's ramp is 1 ns plus 16 ns a pF of load, scaled by the square of 1.2 V over VDD,
       and the loaded output must then lie within 2% of VDD of its rail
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

After, ``make lib-update`` on the final code of this change, with the two flip-flops only (8
workers, ``doc/runs/char_jetsam.json`` at commit f6ad5de; the split is in the same file):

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
   * - ``make lib`` with the bleeders and the delay window scaled with VDD, committed summary,
       beside two study runs of two workers for part of its time (probe 0.4 s)
     - 519 / 577 / 462
     - 318 / 330 / 278
   * - ``make lib-update`` with the combinational slices
     - 360 / 326 / 323
     - 231 / 209 / 185
   * - clean-clone ``.ci/run`` of commit f6ad5de, beside other runs
     - 264 / 324 / 249
     - 216 / 186 / 173
   * - ``make lib-update`` at commit f6ad5de (shared push-out reference)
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

jetsam_dff_1 stayed within the 300 core-seconds a corner that *jetsam-slice architecture*
(Budgets) allows a flip-flop in every run but the last, which ran beside other work and went
over at the typical and slow corners; jetsam_pufdff_1 did in some runs before the bleeders and
not in others, and with the bleeders it took 462 to 577, over at every corner.

Combinational cells
-------------------

The characteriser tells a combinational cell from a flip-flop by its table of functions in
``char/combinational.py``, which gives for each cell the inputs in pin order, the Liberty function
of each output and the drive. It holds the three combinational slices and the kit cells we compare
them with (sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_4). The ports of the extracted subcircuit
must be exactly these pins with VDD and VSS, so a netlist or table entry with another pin stops
the run. The function goes into Liberty as it is written in the table.

From the function the characteriser works out each arc and its side states, the levels of the
other inputs for which the input moves the output. We follow the kit's Liberty. An arc whose side
states all give one sense has one timing group (A0 of the mux). Where the sense depends on the
side state (S of the mux, either input of the xor), each sense gets a group with a ``when`` and an
``sdf_cond``, and one group without a condition covers them all. Inputs that every state of a
group leaves free are left out of its condition, so A of jetsam_prbsfb_1 gets ``!B & PRBS`` and
``B & PRBS``, each covering both levels of SIN. Each delay and slew table holds, entry by entry,
the slowest of the side states that its group covers, because the arcs check of the sign-off
command compares a delay with the slowest side state that its ``when`` allows. Each energy table
pair holds, entry by entry, the rise and fall energy of the side state whose sum is the greatest,
so that both come from one state. Inputs outside an output's function select no path to it and
are held low for its arcs, so each buffer of jetsam_spinedrv_4 is measured with the other two
inputs low. An input change that moves two outputs at once stops the run.

The Verilog models of the slices give each arc as a plain path, such as ``(SI => Y) = (rise,
fall);``, and ``python3 -m char.specify`` fills it from the group without a condition at 0.0966 ns
and 0.0234 pF (0.0936 pF for a drive of 4), which is the slowest side state and so lies within
that group's tables. A path under a condition, such as ``if (SI == 1'b0 && PD == 1'b1) (LOAD =>
Y) = (rise, fall);``, takes the group whose ``when`` gives the same levels, and one without such a
group stops the rewrite.

The load grid of a cell of drive 4 (sg13g2_buf_4, jetsam_spinedrv_4) is the kit's grid with every
load but the least multiplied by four (0.001, 0.0936 up to 1.2 pF), as in the kit's Liberty. The
slews are the flip-flops'.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - delay and slew tables, internal energy of arcs
     - one transient for each input change of an arc and each input slew, holding one instance of
       the cell for each of the seven loads, each with its own supply and input sources. Every
       run starts from the operating point of the state before the change, makes one straight
       ramp and ends when 1 ns plus 24 ns a pF of load over the drive (scaled by the square of
       1.2 V over VDD) has passed after the ramp. Every output must then lie within 2% of VDD of
       the rail that the function gives, which also checks the function against the netlist.
       Delays take the output's last 50% crossing in the window. The energy is that drawn from
       the instance's supply over the run, less the charge the load took from it (C VDD^2 for a
       full rise) and less the mean leakage
   * - energy of input changes that move no output
     - one transient at the least load that makes every such change at each slew in turn, in the
       order of a closed walk through the input states (an Euler circuit of the changes), with a
       move of several inputs at once where the walk must jump to another part
   * - input capacitance
     - charge from the input source of the least-load instance over the window of a change at
       0.0966 ns, divided by VDD; the greatest over all changes of the input is written, as for
       the flip-flops
   * - leakage
     - one operating point of a deck with one instance for each input state, each on its own
       supply; ``cell_leakage_power`` is the mean of the states

The table runs keep one session a worker, as the flip-flops' do. Their time step follows the
circuit: chgtol is cut from 10 fC to 0.01 fC so that the truncation error of the femtofarad nodes
counts, trtol from 7 to 1, and the longest step is 0.2 ns, which only bounds the quiet tail. With
ngspice's default tolerances a 0.2 ns step missed a 20 ps output edge within a slow input ramp and
gave slews several times too long. We checked the settings against runs of one change from the
operating point with a 1 ps step, for the 12 changes of sg13g2_mux2_1 at 0.0186, 0.3294 and 2.5074
ns and every load at the typical corner: delays agree within 0.74 ps (0.17%), slews within 0.6 ps
(2.2%) at 1 fF and 2.5 ps (0.2%) at the greater loads, energies within 1.4%. Looser settings
(chgtol 0.1 fC, trtol 2, 0.3 ns) cost a quarter less but moved slews at 1 fF by up to 4.4 ps
(6%), and running the three greater loads apart from the four lesser ones saved a fifth of the
Newton iterations but put their slews 8 ps (1.8%) long, so neither was taken.

A first version made all the changes of an arc's table at one slew in a single transient, one
after the other. It cost about a third less, but delays at the slowest slew came out up to 9 ps
(1.7%) shorter than from the operating point, because the nodes between stacked off devices keep
the charge of the state before for microseconds. A fresh simulation of one change, as a check
would run it, starts from the operating point, so each change now has a run of its own.

Run ``python3 -m char --cells sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_buf_4 --lef
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef --work build/char/kitcomb --jobs
3 --out build/lib_kitcomb --prefix kitcomb`` on this machine (summary in
``doc/runs/char_kitcomb.json``), core-seconds and wall time of each cell, typ / slow / fast:

.. list-table::
   :header-rows: 1

   * - kind
     - sg13g2_mux2_1
     - sg13g2_xor2_1
     - sg13g2_buf_4
   * - table runs
     - 41.3 / 35.9 / 36.6 (84 runs)
     - 18.7 / 19.5 / 16.6 (56 runs)
     - 5.4 / 4.0 / 5.5 (14 runs)
   * - changes that move no output (1 run)
     - 2.1 / 2.2 / 2.0
     - none
     - none
   * - leakage (1 process)
     - 0.7 / 0.5 / 0.5
     - 0.4 / 0.4 / 0.4
     - 0.3 / 0.3 / 0.3
   * - session start-up and probe
     - 1.9 / 2.0 / 1.9
     - 1.5 / 1.6 / 1.6
     - 1.8 / 1.5 / 1.8
   * - total core-seconds
     - 46.0 / 40.5 / 41.0
     - 20.7 / 21.4 / 18.5
     - 7.4 / 5.8 / 7.6
   * - wall time, 3 workers (s)
     - 15.9 / 14.0 / 14.1
     - 7.3 / 7.4 / 6.6
     - 2.7 / 2.1 / 2.8

All three lie within the 60 core-seconds a corner that *jetsam-slice architecture* (Budgets)
allows a combinational cell. A table run of sg13g2_mux2_1 costs about 0.5 core-seconds, of which
some 0.08 go on loading the operating point and the models' instance setup that every run pays.
The slices themselves, in ``make lib-update`` with all five cells (8 workers,
``doc/runs/char_jetsam.json``), core-seconds typ / slow / fast with the table runs in brackets:

.. list-table::
   :header-rows: 1

   * - cell
     - table runs
     - total
   * - jetsam_scanmux_1
     - 33 / 33 / 26 (84 runs)
     - 39 / 40 / 32
   * - jetsam_prbsfb_1
     - 194 / 207 / 186 (224 runs)
     - 212 / 225 / 202
   * - jetsam_spinedrv_4
     - 46 / 51 / 43 (42 runs)
     - 55 / 61 / 52

jetsam_scanmux_1 lies within the 60 core-seconds a corner, and jetsam_spinedrv_4 just within it at
two corners and 1 over at the slow one. jetsam_prbsfb_1 is three to four times over: it has 32
input changes that an arc is measured on against 12 for the mux, each through two stages, as the
stand-in built from the kit's xor2 and mux2 (203 core-seconds at the typical corner) had shown.
The three slices together take 306 / 326 / 287 against the 180 a corner planned.

Our tables against the kit's own Liberty, entry by entry, over the groups that describe one sense
(``python3 -m char.kitref build/lib_kitcomb/kitcomb_CORNER.lib CORNER CELL...``), ours less the
kit's over the kit's at the typical corner:

.. list-table::
   :header-rows: 1

   * - cell
     - delay, median / median magnitude / worst
     - slew, median / median magnitude / worst
   * - sg13g2_mux2_1
     - -0.6% / 2.0% / +12.2%
     - -0.5% / 1.1% / +23.5%
   * - sg13g2_xor2_1
     - -2.1% / 2.3% / -14.9%
     - -1.1% / 1.3% / -14.5%
   * - sg13g2_buf_4
     - -6.4% / 6.4% / -16.2%
     - -2.3% / 2.3% / -22.2%

The slow and fast corners look the same: medians within -0.5% to -6.8% for delays and -0.2% to
-2.8% for slews. Almost every worst entry lies at 1 fF, where the output's own wiring, which the
two extractions draw differently, is most of the load; the exception is the fall slew of the xor
at slow input slews and middle loads (-14.5% at 1.263 ns and 0.108 pF), where the output follows
the input through a stack. The groups without a condition of S and of the xor's inputs differ far
more (+46% and +114% at their worst at the typical corner, +180% for the xor at the fast
corner), because ours hold the slower side state and the kit's hold the tables of one of them.
At the comparison point (0.0966 ns, 0.0234 pF, or 0.0936 pF for the buffer) rise plus fall energy
lies within 5% of the kit's for the data inputs of the mux and the xor and 12% below it for the
buffer, while S of the mux, whose group holds the state with the greater energy, lies 52% above.
Leakage is 12% (buffer) to 28% (xor) lower, as it is for the flip-flops.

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

For the combinational cells, ``tests/test_char_comb.py`` holds the functions (the kit's forms,
precedence, garbled ones), the cell table against a netlist without the cell, a table without the
cell and netlists with an unknown or a missing pin, the routes (every change made once), the
groups and conditions of the mux, the xor, the PRBS feedback and the spine driver, the worst picks
of delay and energy in both orders, a made-up run measured by hand with its output just inside
and just past the 2% rail limit, the Liberty of a made-up mux and buffer read by OpenSTA without a
warning and by Yosys, and the flip-flop Liberty, which must be byte for byte what the writer of
commit f400979 wrote from the same made-up result (``tests/cases/char_flop_golden.lib``).
``tests/test_char_comb_ngspice.py`` extracts sg13g2_mux2_1 and sg13g2_buf_4 where they are
missing and holds the second method: the table's A0 to X delay of sg13g2_mux2_1 (A1 and S low,
0.0966 ns, 0.0234 pF, typical corner) against a batch deck of its own with a 1 ps step and
ngspice's ``.meas``. They gave 173.08 against 173.06 ps rising and 193.76 against 193.72 ps
falling and must agree within 1 ps or 1%; the two edges lie 20.7 ps apart, more than 6 ps, so a
swapped edge or a factor of 2 would show. The same file compares one leakage state with an
operating point of its own (within 1%), runs a table change alone and after two others in one
session (the columns must be identical), and characterises sg13g2_buf_4 on a 2 by 2 grid into a
Liberty that OpenSTA reads.
