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
and T above it, at equal distance, so EQ couples equally into both. A Metal2 shield tied to VSS
covers the slave's channel on either side of the axis; it is an obstruction in the LEF, as is
all Metal2 of the cell. The signal pins are on Metal1 (D, Q and Q_N as full-height walls; CLK and
PUF_B as pads in the channel). The PUF_B pad is 0.21 um wide, so that OpenROAD's detailed router
can land a Via1 on it; at 0.20 um it found no access point (DRT-0073) in jetsam_block.
The wider pad moved the power-up trim offset from -0.82 to -0.81 mV.

Three features of the drawing set the power-up balance (see Power-up below). Over the clock
inverters and the master, CLKB runs on Metal2 at the height of the low pads (1.12 um), not on the
slave's CLKB track (0.64 um) next to n1T's run to the Q driver, and drops to that track between
the master's inverter and MB. The gate column of G1, between the MB and S walls, is filled with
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

The drawing now keeps both away. CLKB leaves the n1T run over the master (n1T to CLKB 0.57 fF, the
mirror image of n1S to VDD at 0.60 fF), and G1's and G1d's gate columns are filled with Metal1,
which cuts S to MB from 0.08 to 0.02 fF. With those two gone the offset was +6.5 mV: T took
about 0.15 fF more than S from VDD and the nets that follow it. We put that down to T's
crossover, which runs above E's pad and nearer the PMOS row than S's. The CLKB Metal1 in G1's
column reaches 0.36 um below its pad to give S the same, a reach found with the trim runs on
three drawings (none, the whole column and 0.36 um). The S and T wiring totals still differ by
0.17 fF (5.5%), because the split by net, not the total, sets the power-up value.

.. list-table::
   :header-rows: 1

   * - figure (typical, 200 samples)
     - first drawing
     - this drawing
     - run
   * - power-up share, 1.08 / 1.20 / 1.32 V, 25 C
     - 0.575 / 0.575 / 0.575
     - 0.505 / 0.505 / 0.505
     - ``signoff sim signoff/jetsam.toml puf_slice``
   * - power-up share, 1.20 V, 125 C
     - 0.61
     - 0.53
     - the same
   * - PUF-mode share, 1.08 / 1.20 / 1.32 V, 25 C
     - 0.535 / 0.53 / 0.53
     - 0.54 / 0.53 / 0.545
     - the same
   * - PUF-mode share, 1.20 V, 125 C
     - 0.53
     - 0.54
     - the same
   * - power-up share, D ramping with VDD, 1.20 V, 25 C
     - 0.79
     - 0.535
     - ``study/powerup`` share --d-high 1
   * - power-up share, 1 us ramp, 1.20 V, 25 C / 125 C
     - 0.570 / 0.415
     - 0.515 / 0.395
     - ``study/powerup`` share --ramp 1u
   * - systematic power-up offset, 10 ns / 1 us ramp
     - +2.47 / +1.56 mV
     - -0.82 / -0.39 mV
     - ``study/powerup`` offset
   * - systematic PUF-mode offset, worst corner (``puf_offset``)
     - 0.26 mV
     - 0.68 mV
     - ``signoff sim signoff/jetsam.toml puf_offset``

The runs of "this drawing" were made before the PUF_B pad was widened by 0.01 um for the block
(see Layout). On the current drawing the spec check of ``signoff run`` gives a power-up share of
0.51, 0.505 and 0.505 at 1.08, 1.20 and 1.32 V and 0.53 at 125 C, PUF-mode shares as above, and a
worst PUF-mode offset of 0.68 mV.

The bench ramps VDD in 10 ns. With a 1 us ramp the share at 25 C is much the same, but at 125 C
it leans the other way, to Q = 0: 0.415 on the first drawing and 0.395 on this one, just below the
band. The trim offset at 125 C shows the same (this drawing: +0.33 mV at 10 ns, -3.35 mV at
1 us). With the slow ramp the offset follows the terminals of the off devices on S and T, which
are not alike: G1 joins S to MB, and G1d joins T to VSS. Moving G1d's far side to MB in a copy of
the netlist moves the 1 us offset to +2.33 mV, so the leakage of those devices, which has time to
act during a slow ramp at 125 C, is the likely path. That case is open. The locked list of open
items takes no new rows, so it stands here, in *Design review findings* (Later cases) and in
``study/powerup``, which gives the runs.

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
give a power-up share of ones of 0.505 to 0.51 at 25 C and 0.53 at 125 C, a PUF-mode share of
0.53 to 0.545, agreement of at least 0.98, a longest settle time of 2.29 ns and a systematic
offset of at most 0.68 mV (the spec check of ``signoff run``), all within the specification. *PUF study of jetsam_pufdff_1* gives the runs,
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
     - 620 / 532 ps
   * - CLK to Q_N, rise / fall (0.0966 ns, 0.0234 pF)
     - 370 / 365 ps
   * - setup of D, rise / fall (0.0186 ns)
     - -16 / 14 ps
   * - hold of D, rise / fall (0.0186 ns)
     - 33 / -5 ps
   * - minimum CLK pulse, high / low (0.0186 ns)
     - 202 / 108 ps
   * - input capacitance D / CLK / PUF_B
     - 6.42 / 2.83 / 1.93 fF
   * - leakage, mean of the eight flip-flop states
     - 414 pW

D's 6.4 fF is taken with CLK low, when the master's transmission gate joins D to the input of
the master's inverter. Over all its input states the arcs check of ``signoff run
signoff/jetsam.toml`` finds 1.48 to 6.42 fF on D at the typical corner, the low end with CLK
high.
