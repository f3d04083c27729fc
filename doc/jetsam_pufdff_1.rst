jetsam_pufdff_1
===============

Overview
--------

jetsam_pufdff_1 is a positive-edge D flip-flop whose slave latch is drawn as a mirror image about
a vertical axis. In flip-flop mode (PUF_B high) it behaves like any flip-flop with Q and Q_N.
When CLK and PUF_B are both low, the equaliser E shorts the two slave nodes S and T; when PUF_B
rises again the slave falls to the side that device mismatch prefers, which gives a device-unique
bit. The cell is a tapless row cell on the kit's CoreSite, 32 sites wide (15.36 x 3.78 um), drawn
by ``jetsam-gen`` from ``generator/cells/jetsam_pufdff_1.cpp``. The schematic is the hand-written
``cells/jetsam_pufdff_1/jetsam_pufdff_1.cdl``.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - D
     - input
     - data, captured on the rising edge of CLK
   * - CLK
     - input
     - clock
   * - PUF_B
     - input
     - PUF mode, active low
   * - Q, Q_N
     - output
     - D and its complement after the last capture
   * - VDD, VSS
     - supply
     - Metal1 rails, 0.44 um wide, centred on the top and bottom edges

Operation
---------

.. list-table::
   :header-rows: 1

   * - CLK
     - PUF_B
     - operation
     - Q, Q_N after
   * - rising
     - 1
     - capture
     - D, !D
   * - 0 or 1
     - 1
     - hold
     - unchanged
   * - 0
     - 0
     - S and T equalised; both first output stages held low
     - 1, 1
   * - 0
     - rising
     - the slave resolves within the settle time
     - set by mismatch
   * - 1
     - 0
     - equaliser off, slave follows the master
     - master's value

The master is a transmission-gate latch, transparent while CLK is low, with a clocked-inverter
feedback. The write gate G1 passes the master's output MB onto S while CLK is high. In the slave,
I4 drives S through G4, which is clocked, and I3 drives T through G3, which is always on. Both
pass devices sit inside their inverter's stack (clocked-inverter form), so the pairs I4/G4 and
I3/G3 are drawn the same way. G1d is an always-off copy of G1 on T. E is one NMOS between S and
T on the axis, driven by EQ = NOR(CLKI, PUF_B).

Each storage node drives a first inverter and then the output driver (T to Q, S to Q_N), so the
loads that the block puts on Q and Q_N never reach S and T. While EQ is high both first stages are
pulled low, so the output chain starts every evaluation from the same state. The slave devices are
0.30 um wide, which keeps the latch weak enough for E (0.96 um) to equalise within a 2 ns PUF_B
pulse at 1.08 V. ``study/equaliser`` gives the runs behind these sizes.

In PUF mode CLK is low, so CLKI sits at VSS and CLKB at VDD. The clock wiring of G1 and G4 then
sits at the same potentials as the VSS and VDD ties of G1d and G3, and near S and T most of it is
drawn as their mirror image (the departures are listed below).

Layout
------

.. list-table::
   :header-rows: 1

   * - from the left edge
     - content
   * - 0.26 um
     - Q output driver, then the NOR that makes EQ
   * - 2.7 um
     - clock inverters (CLKB = !CLK, CLKI = !CLKB)
   * - 4.4 um
     - master latch, D pin
   * - 6.7 to 13.9 um
     - slave, mirror image about E's gate at x = 10.33 um: MB | G1 | S | G4, I4 | first stage of T,
       pull-down | E | pull-down, first stage of S | I3, G3 | T | G1d | G1d's far side (VSS)
   * - 14.4 um
     - Q_N output driver

NMOS devices sit on y = 0.48 um, so that their gates keep pSD.j from the tie strips of a kit cell
in the row below; PMOS devices hang from y = 3.30 um, pSD.i inside the kit's pSD band. The NWell
(1.75 to 4.17 um) and pSD (1.76 to 3.60 um) bands run over the whole width and 0.24 um and 0.07 um
past each side, as in the kit's cells, so the cell abuts any of them in every flip.

S and T stay on Metal1 and below. Their crossovers run on two Metal1 tracks, S below E's gate pad
and T above it, at equal distance, so EQ couples equally into both. A Metal2 shield tied to VDD
covers the slave's channel on either side of the axis, from y = 1.31 to 2.47 um, over both
crossovers; it is an obstruction in the LEF, as is all Metal2 of the cell.

No Metal2 comes within 0.46 um of the top or bottom edge. The block's power grid drops a via
stack onto the rails wherever a TopMetal1 stripe crosses a row, and the stack's Metal2 pad,
centred on the rail, needs M2.e (0.24 um) to any other Metal2. The cell's own Metal2 therefore
runs on two tracks along each band's inner edge:

.. list-table::
   :header-rows: 1

   * - track (centre)
     - left of the axis
     - right of the axis
   * - 0.56 um
     - n1T, from its first stage to the Q driver
     - n1S, to the Q_N driver
   * - 0.97 um
     - CLKB over the slave, to G4's gate
     - VDD to G3's gate, its mirror image
   * - 2.81 um
     - CLKI, from the clock inverters to TGIN, G1 and G4
     - VSS to G3's and G1d's gates, its mirror image
   * - 3.22 um
     - EQ, from the NOR to E's gate
     - EQ, on to the end of the slave as its mirror image

The n1 tracks pass the VSS stubs between I4 and T's first stage and their mirror images, so the
shield is tied to VDD from above, through the VDD stubs of the same columns. The drains of each
first stage meet on Metal2 between the n1 track and a via just below the EQ track. The signal pins are on Metal1 (D, Q and Q_N as full-height walls; CLK and
PUF_B as pads in the channel). The PUF_B pad is 0.21 um wide, so that OpenROAD's detailed router
can land a Via1 on it; at 0.20 um it found no access point (DRT-0073) in jetsam_block.
The wider pad moved the power-up trim offset from -0.82 to -0.81 mV.

Three features of the drawing set the power-up balance (see Power-up below). Over the clock
inverters and the master, CLKB runs on Metal2 at 1.45 um, 0.89 um above n1T's run to the Q
driver, and drops to the slave's CLKB track (0.97 um) only between the master's inverter and
MB. The gate column of G1, between the MB and S walls, is filled with
Metal1: CLKI from its NMOS pad and CLKB from its PMOS pad, the CLKB part reaching 0.36 um below
the pad. G1d's column, between T and the VSS wall, is filled with VSS from its NMOS pad.

Within 3.4 um of the axis, Activ, NWell, pSD, Via1 and Metal2 are exact mirror images, and poly
and contact depart only in the two crossover rows (``tests/test_symmetry.py``). The departures
that ``python3 study/symmetry.py build/gds/jetsam_pufdff_1.gds jetsam_pufdff_1 10.33 3.4 8/0 5/0
6/0`` lists are the gate pads of the two crossovers (one row below E's pad for S, one above for T;
0.44 um2 of poly, 0.20 um2 of contact), and 0.61 um2 of Metal1: the crossovers themselves, the
split between CLKI and CLKB in G1's column against the unbroken VSS in G1d's, and the top end of
the VDD tie over G1d, which reaches the rail where its mirror image on G1 stops short of it.

Power-up
--------

While VDD ramps with CLK low, neither slave inverter conducts until VDD passes the thresholds, so
S and T first follow VDD through their capacitance to every net that rises with it: VDD itself,
CLKB, PUF_B, MB while D is low, and through the first output stages N1T and N1S. The latch then
amplifies whatever difference that capacitive division left. The division is sharp. In the
trim runs of ``study/powerup`` 0.1 fF more from S to VDD moves the power-up offset by -5.5 mV and
0.1 fF more from T to VDD by +5.3 mV (``offset_sensitivity.txt``), against a random spread of
roughly 13 mV (the first drawing's +2.47 mV and share of 0.575 imply it). In PUF mode all these
nets are static, which is why the PUF-mode share was fair while the power-up share was not.

The first drawing leaned to Q = 1 at power-up (0.575 at 25 C and 0.61 at 125 C over 200
samples). ``study/powerup`` found the paths on edited copies of its extracted netlist, by a trim
source at I3's input (``powerup_trim.sp``, 10 ns ramp, 1.20 V):

.. list-table::
   :header-rows: 1

   * - netlist
     - offset, D low
     - offset, D ramping with VDD
   * - first drawing, as extracted
     - +2.47 mV
     - +9.87 mV
   * - the same without the 1.01 fF from N1T to CLKB
     - +0.09 mV
     -
   * - the same with the couplings of S and T to CLKB and CLKI moved to VDD and VSS
     - +2.53 mV
     -
   * - this drawing, as extracted
     - -0.82 mV
     - +1.17 mV

Two paths mattered, and neither was the one the first analysis pointed at. Moving the clock
couplings of S and T onto the rails changes nothing, because CLKB and CLKI follow the rails during
the ramp. The first path was n1T's Metal2 run from the first stage to the Q driver at the left
edge, which lay next to CLKB's Metal2 over the clock inverters and the master and took 1.01 fF from
it, where n1S, with the Q_N driver close by, had nothing like it. The second was MB. S saw the MB
wall across G1's gate column (0.08 fF), where T sees the VSS wall of G1d's far side. MB follows D,
so the power-up offset was +2.5 mV with D low and +9.9 mV with D high, and a share of 0.79 with
D high. In a macro D comes from the previous bit, so its bits would not have been independent.

The next drawing kept both away. CLKB left the n1T run over the master (n1T to CLKB 0.57 fF, the
mirror image of n1S to VDD at 0.60 fF), and G1's and G1d's gate columns are filled with Metal1,
which cuts S to MB from 0.08 to 0.02 fF. With those two gone the offset was +6.5 mV: T took
about 0.15 fF more than S from VDD and the nets that follow it. We put that down to T's
crossover, which runs above E's pad and nearer the PMOS row than S's. The CLKB Metal1 in G1's
column reaches 0.36 um below its pad to give S the same, a reach found with the trim runs on
three drawings (none, the whole column and 0.36 um). The S and T wiring totals still differed by
0.17 fF (5.5%), and on the present drawing by 0.23 fF (7.5%), because the split by net, not the
total, sets the power-up value.

.. list-table::
   :header-rows: 1

   * - figure (typical, 200 samples)
     - first drawing
     - gate columns trimmed
     - present drawing
     - run
   * - power-up share, 1.08 / 1.20 / 1.32 V, 25 C
     - 0.575 / 0.575 / 0.575
     - 0.505 / 0.505 / 0.505
     - 0.525 / 0.525 / 0.53
     - spec check of ``signoff run``
   * - power-up share, 1.20 V, 125 C
     - 0.61
     - 0.53
     - 0.535
     - the same
   * - PUF-mode share, 1.08 / 1.20 / 1.32 V, 25 C
     - 0.535 / 0.53 / 0.53
     - 0.54 / 0.53 / 0.545
     - 0.54 / 0.53 / 0.53
     - the same
   * - PUF-mode share, 1.20 V, 125 C
     - 0.53
     - 0.54
     - 0.535
     - the same
   * - power-up share, 1 us ramp, 1.20 V, 25 C / 125 C
     - 0.570 / 0.415
     - 0.515 / 0.395
     - 0.53 / 0.41
     - ``study/powerup`` share --ramp 1u; on the present drawing also the row
       ``puf_slice_powerup_slow``
   * - power-up share, 100 us ramp, 1.20 V, 125 C
     - not run
     - 0.050
     - 0.050
     - ``study/powerup`` share --ramp 100u; on the present drawing also the row
       ``puf_slice_powerup_100us_hot``
   * - power-up share, D ramping with VDD, 10 ns ramp, 1.20 V, 25 C
     - 0.79
     - 0.535
     - 0.595
     - ``study/powerup`` share --d-high 1
   * - systematic power-up offset, 10 ns ramp, 25 C, D low / D ramping
     - +2.47 / +9.87 mV
     - -0.82 / +1.17 mV
     - +0.66 / +2.90 mV
     - ``study/powerup`` offset
   * - systematic PUF-mode offset, worst corner (``puf_offset``)
     - 0.26 mV
     - 0.68 mV
     - 0.47 mV
     - spec check of ``signoff run``

"Gate columns trimmed" is the drawing described above, with the PUF_B pad widened by 0.01 um for
the block (see Layout); its shares at 10 ns are those of the spec check on that drawing, and its
100 us share was run on it as the study's m2before netlist. The present drawing moves every
Metal2 shape out of the rail bands (see Layout). That moved wiring between the nets on S and T:
both took more coupling to VDD from the shield, which is now tied to VDD, and S lost some to
CLKB, so S's share of the nets that rise with VDD fell by about 0.03 fF against T's, and the
offset at 10 ns moved by +1.5 mV with either D. n1T now takes 0.60 fF from CLKB (0.57 fF
before). The gate-column trim was not set again, because a longer CLKB reach, which would centre
D low and D ramping, would take the 1 us row below 0.40 (``study/powerup``, The Metal2 redraw).

The bench ramps VDD in 10 ns, and the row ``puf_slice_powerup_slow`` repeats it with a 1 us ramp
at 125 C. A die's supply ramps over microseconds to milliseconds, and there this cell leans hard
to Q = 0 with D low. The trim offset at 125 C is +0.92 mV at 10 ns, -2.90 mV at 1 us,
-19.1 mV at 10 us and about -30 mV from 100 us to 10 ms; at 25 C it reaches -16.6 mV at 1 ms
and -22.7 mV at 10 ms. With D ramping with VDD it stays within +2.9 and -0.2 mV at every ramp.
At 100 us and 125 C only 10 of 200 samples power up to 1. The row at 1 us passes, at 0.41, but
1 us is not the worst case. The locked rows at 100 us and 125 C and at 10 ms and 25 C give 0.05
and 0.09 and stand in ``signoff/pending``, and the row at 1 us and 125 C with D rising with the
supply gives 0.56 (``signoff run --only spec``, *PUF study of jetsam_pufdff_1*).

The cause is the leakage around S and T before the latch has gain. During a slow ramp the latch
resolves only once VDD passes about 0.35 V, and until then S and T sit where the leakage around
them puts them. G1 joins S to MB, which follows VDD while D is low, and G1d joins T to VSS, so S
is pulled up and T down. The clock inverters also do not reach the rails below about 0.25 V, so
G1 and G4 see CLKB and CLKI where G3 and G1d see the rails. In copies of the netlist, G1d's far
side on MB together with G3's and G1d's gates on a pair of always-on dummy clocks (a copy of the
clock inverters with its input on VSS) and the MB wall mirrored on T holds the offset within
2.5 mV from 10 ns to 10 ms, at 25 and 125 C and with either D (``study/powerup``, Fix
candidates and The Metal2 redraw). Neither change helps alone. The candidate is not drawn: G1d's
far side is 7.2 um from the MB wall, and no Metal2 track crosses the slave for MB, because the
n1 columns block every track but EQ's and Metal1 there carries the S and T crossovers. It needs
a new floorplan of the slave, which is open (see *Design review findings*, Later cases).

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - size
     - 15.36 x 3.78 um, 58.06 um2 (kit sg13g2_dfrbp_1: 13.92 x 3.78 um, 52.62 um2)
     - ``signoff run``, lvs figure ``jetsam_pufdff_1.area_um2``
   * - devices
     - 39 (sg13_lv, L = 0.13 um)
     - lvs
   * - DRC, abutment, LVS, LEF, original
     - pass
     - ``signoff run signoff/jetsam.toml``
   * - agreement, 50 samples, 2 ns pulse
     - 50/50 at 1.08, 1.20 and 1.32 V, and at 125 C
     - ``study/equaliser``, schematic without parasitics
   * - systematic offset, no mismatch
     - -0.27 mV with either output loaded by 5 fF
     - ``study/equaliser``, schematic without parasitics
   * - CLK to Q, no load, 1.20 V
     - 300 ps falling, 341 ps rising
     - ``study/equaliser``, schematic without parasitics

The sign-off command prints two values under one figure name for the area. In the run of
``signoff run signoff/jetsam.toml`` on the layout above, the figures line gives
``jetsam_pufdff_1.area_um2=58.061``, the area inside the prBoundary that lvs reports, while the
stretch note of the row ``pufdff_area`` says "missed: 69.5376 um2 (at most 52.62) at the bounding
box of jetsam_pufdff_1", which includes the NWell overhang (15.84 x 4.39 um). Measured the same
two ways, the kit's sg13g2_dfrbp_1 is 52.62 um2 and 63.2 um2. The stretch row gates nothing, so
this is no pending row; the unmet area target stands as ``release1:area:jetsam_pufdff_1``.

On the extracted netlist, the benches ``benches/puf_slice.sp`` and ``benches/puf_offset.sp``
give a power-up share of ones of 0.525 to 0.53 at 25 C, 0.535 at 125 C and 0.41 with a 1 us ramp
at 125 C, a PUF-mode share of 0.53 to 0.54, agreement of at least 0.98, a longest settle time of
1.98 ns and a systematic offset of at most 0.47 mV (the spec check of ``signoff run``). The
power-up share leaves the band at slower ramps, with 0.05 at 100 us and 125 C and 0.09 at 10 ms
and 25 C (``signoff run --only spec``), and those two rows are pending (Power-up). *PUF study of jetsam_pufdff_1* gives the runs,
the capacitance balance of S and T and the kit's mismatch parameters, and Power-up above the
changes that brought the power-up share into the band.

Timing and views
----------------

Liberty at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C is in ``lib/``, written by the
characteriser (*Characterisation*) from the extracted netlist, and the Verilog model is
``cells/jetsam_pufdff_1/jetsam_pufdff_1.v``. Both describe flip-flop mode only. The model gives x
on Q and Q_N while CLK and PUF_B are both low, and after PUF_B rises with CLK low, until the next
rising CLK. Its specify numbers are the typical Liberty's at 0.0966 ns and 0.0234 pF for delays
and at 0.0186 ns for setup, hold and pulse widths, written by ``python3 -m char.specify``.

Q is about 0.25 ns slower than Q_N, because the master writes S through G1 and T follows only
through I3 and G3. The typical figures below come from the run recorded in
``doc/runs/char_jetsam.json``; *Comparison with the kit* sets them beside the kit's flip-flops.

.. list-table::
   :header-rows: 1

   * - figure (typ_1p20V_25C)
     - value
   * - CLK to Q, rise / fall (0.0966 ns, 0.0234 pF)
     - 615 / 527 ps
   * - CLK to Q_N, rise / fall (0.0966 ns, 0.0234 pF)
     - 366 / 359 ps
   * - setup of D, rise / fall (0.0186 ns)
     - -15 / 15 ps
   * - hold of D, rise / fall (0.0186 ns)
     - 31 / -5 ps
   * - minimum CLK pulse, high / low (0.0186 ns)
     - 201 / 110 ps
   * - input capacitance D / CLK / PUF_B
     - 6.60 / 2.83 / 1.93 fF
   * - leakage, mean of the eight flip-flop states
     - 414 pW

D's 6.6 fF is taken with CLK low, when the master's transmission gate joins D to the input of
the master's inverter. Over all its input states the arcs check of ``signoff run
signoff/jetsam.toml`` finds 1.49 to 6.60 fF on D at the typical corner, the low end with CLK
high.
