jetsam_scanmux_1
================

Overview
--------

jetsam_scanmux_1 is the load mux in front of every flip-flop of the macro: Y follows PD while
LOAD is high and SI otherwise. It is drawn by ``jetsam-gen`` from
``generator/cells/jetsam_scanmux_1.cpp``, which calls the mux stage of
``generator/cells/logic.cpp`` that jetsam_prbsfb_1 also uses. It is a tapless row cell on the
kit's CoreSite, 8 sites wide (3.84 x 3.78 um, 14.52 um2), two sites narrower than the 4.8 um
that *jetsam-slice architecture* (The macro) gives it and than the kit's sg13g2_mux2_1. The schematic is the hand-written
``cells/jetsam_scanmux_1/jetsam_scanmux_1.cdl``.

In the macro the cell sits between a jetsam_tapcap and its flip-flop, so PD faces the macro's
outer edge and SI and Y face the flip-flop's Q and D.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
     - Metal1 shape, um from the lower left corner
   * - SI
     - input
     - serial input, from Q of the flip-flop one row down
     - x 2.625 to 2.835, y 1.785 to 2.44
   * - PD
     - input
     - parallel input
     - pad, x 0.96 to 1.26, y 2.29 to 2.59
   * - LOAD
     - input
     - selects PD while high
     - x 0.52 to 1.59, y 1.015 to 1.225
   * - Y
     - output
     - to D of the flip-flop beside it
     - wall at x 3.50 to 3.66, y 0.48 to 3.30, widened to x 3.45 from y 1.835 up
   * - VDD, VSS
     - supply
     - Metal1 rails, 0.44 um wide, centred on the top and bottom edges
     -

Every pin takes a via stack whose Metal2 pad clears the cell's own Metal2. The cell has no Metal3,
so PD's Metal3 stub from the macro's edge and LOAD's via stack from its Metal4 stub only have to
keep clear of each other. PD's pad lies 1.3 um above LOAD's pin, so the stub passes LOAD's landing
at any x.

Circuit
-------

The select inverter makes LOADB. Two clocked inverters drive the common node M, the one of PD
while LOAD is high and the one of SI while LOAD is low, and the output inverter drives Y from M.

.. list-table::
   :header-rows: 1

   * - devices
     - function
     - NMOS / PMOS width, um
   * - MNLI / MPLI
     - select inverter, LOADB = !LOAD
     - 0.30 / 0.42
   * - MNPD, MNLP / MPPD, MPLP
     - clocked inverter of PD, on while LOAD is high
     - 0.42 / 0.64
   * - MNSI, MNLS / MPSI, MPLS
     - clocked inverter of SI, on while LOAD is low
     - 0.42 / 0.64
   * - MNY / MPY
     - output inverter
     - 0.64 / 0.84
   * - devices in all
     - 12, sg13_lv at L = 0.13 um
     -

We chose clocked inverters over transmission gates and over an AND-OR-invert gate for three
reasons:

- Every input reaches gates only, so SI loads the flip-flop's Q with a gate and no diffusion, and
  the arcs are those of an ordinary gate.
- In the flip-flops' two rows the four series stacks need no contact in their middles, and the
  two clocked inverters share the M contacts and share their supply contacts with the select
  and output inverters. The stage is one unbroken diffusion, and fits 8 sites. An AND-OR-invert
  form with the same twelve devices needs a break in the PMOS row on each side and came to about
  11 sites in our count.
- Only one crossing is left: LOAD and LOADB must each reach a gate on both sides of M. LOAD turns
  under M's wall as a poly bend and LOADB hops over it on Metal2.

The output inverter has the size of the flip-flops' drivers. Into 6.7 fF at the slow corner it
gives a 20-80% slew of 73 to 83 ps, against 67 to 74 ps of the kit's sg13g2_mux2_1 (0.74 / 1.12
um) under the same load (Results). The clocked inverters only drive the output inverter's gate,
and the select inverter only two gates of the stacks, so both are kept small. LOAD then presents
1.78 um of gate per mux to its spine.

Layout
------

.. list-table::
   :header-rows: 1

   * - column, from the left edge
     - content
   * - 0.26 um
     - LOADB wall (the select inverter's drains)
   * - 0.60 um
     - select inverter gate, LOAD
   * - 0.855 um
     - VSS and VDD stubs
   * - 1.11 um
     - PD's data gate, PD pad on the high level
   * - 1.51 um
     - gate B: NMOS LOAD, PMOS LOADB
   * - 1.88 um
     - M wall
   * - 2.25 um
     - gate C: NMOS LOADB, PMOS LOAD
   * - 2.73 um
     - SI's data gate, SI pin
   * - 2.985 um
     - VSS and VDD stubs
   * - 3.24 um
     - output inverter gate, M
   * - 3.58 um
     - Y wall

The NMOS row starts at y = 0.48 um and the PMOS row ends at 3.30 um, as in the flip-flops. The
select inverter, the stacks and the output inverter step from one width to the next in their
shared supply contacts. Between the rows the channel holds these levels:

.. list-table::
   :header-rows: 1

   * - level (centre)
     - content
   * - 1.12 um
     - LOAD from the select gate to gate B, LOADB's pad and Via1 on gate C
   * - 1.515 um
     - the poly bend from gate B's NMOS to gate C's PMOS, under the M wall
   * - 1.525 um
     - M from its wall to the output gate
   * - 1.91 um
     - LOADB from its wall to gate B's PMOS pad and Via1
   * - 2.44 um
     - PD's pad

The only Metal2 is LOADB's hop, from gate B's via along y = 1.91 um to gate C and down to its via
at 1.12 um (x 1.41 to 2.35 um, y 0.975 to 2.055 um). It is 0.46 um or more from the top and bottom
edges and is an obstruction in the LEF. Right of x = 2.56 um, over SI, the output inverter and
Y, Metal2 is free for the macro's jumpers: SI's from the row edge, the one that leaves Q of the
flip-flop beside the cell for the next row, and Y's from the widened part of the Y wall to the
right. For example, Y's jumper at y = 2.245 um passes above the n1T run of jetsam_pufdff_1, which
ends at y = 1.935 um, and below its EQ run.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - size
     - 3.84 x 3.78 um, 14.52 um2 (kit sg13g2_mux2_1 18.14 um2)
     - ``signoff run``, figure ``jetsam_scanmux_1.area_um2``
   * - devices
     - 12 (sg13_lv, L = 0.13 um)
     - lvs
   * - wiring capacitance
     - 3.73 fF
     - pex, figure ``jetsam_scanmux_1.wiring_fF``
   * - DRC, abutment, LVS, PEX, LEF, original
     - pass
     - ``signoff run signoff/jetsam.toml --only drc,lvs,abutment,pex,lef,original``
   * - pin landings, Metal2 right of SI and Y, no Metal3
     - pass
     - ``tests/test_mux_pins.py``

Function and timing at the slow corner (ss, 1.08 V, 125 C) come from
``study/mux/mux_bench.py jetsam_scanmux_1`` on the extraction of commit 7ce6ff0 (``signoff
extract``), recorded in ``study/mux/results/jetsam_scanmux_1_slow_1p08V_125C.txt``. The inputs
walk all 24 single-input changes of the three inputs, each input edge 100 ps from 0 to 100%, and
Y is right after every step. Y carries 6.7 fF: 6.4 fF for jetsam_pufdff_1's D and 0.3 fF for
3 um of Metal2 at 0.1 fF/um. Each figure is the largest over the settings of the other inputs.
The kit's sg13g2_mux2_1, extracted the same way and run on the same bench
(``study/mux/results/sg13g2_mux2_1_slow_1p08V_125C.txt``), is beside it.

.. list-table::
   :header-rows: 1

   * - arc
     - delay, Y rise / fall, ps
     - 20-80% slew, Y rise / fall, ps
     - sg13g2_mux2_1, delay / slew, ps
   * - SI to Y
     - 214 / 220
     - 83 / 73
     - A0: 167 / 203, 69 / 73
   * - PD to Y
     - 202 / 219
     - 82 / 73
     - A1: 170 / 215, 70 / 74
   * - LOAD to Y
     - 273 / 274
     - 83 / 73
     - S: 235 / 272, 67 / 68

LOAD is about 55 ps slower than the data inputs because one of the two select gates of each clocked
inverter waits for LOADB.

Timing
------

The Liberty at the three corners comes from ``make lib-update`` (``python3 -m char`` on the
netlist of ``signoff extract``, summary ``doc/runs/char_jetsam.json``), and the Verilog model's
specify numbers from its typical corner. SI to Y and PD to Y have one positive-unate group each.
LOAD to Y is positive while PD is high and SI low and negative in the opposite state, so it has a
group for each with its ``when`` and one without a condition that holds the slower of the two at
every entry.

At the typical corner, 0.0966 ns and 0.0234 pF, the groups without a condition give:

.. list-table::
   :header-rows: 1

   * - arc
     - delay, Y rise / fall, ps
   * - SI to Y
     - 213 / 205
   * - PD to Y
     - 207 / 205
   * - LOAD to Y
     - 257 / 241

*Comparison with the kit* sets them beside sg13g2_mux2_1. The slow-corner Liberty, read at the
bench's point above (0.06 ns of 20-80% slew, 6.7 fF), gives 207 / 211 ps for SI to Y, 196 / 211
for PD to Y and 269 / 264 for LOAD to Y, within 4% of the bench, and slews of 86 / 73 ps.

In the shift path, from Q of one flip-flop through SI to D of the next, the mux adds its SI to Y
delay into one D: 145 / 150 ps at the typical corner (6.7 fF, 0.0966 ns, from the Liberty) and
214 / 220 ps at the slow corner (the bench). It adds the same to the hold margin of the next
flip-flop's D.
