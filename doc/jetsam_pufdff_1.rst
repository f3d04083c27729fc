jetsam_pufdff_1
===============

Overview
--------

jetsam_pufdff_1 is a positive-edge D flip-flop whose slave latch is drawn as a mirror image about
a vertical axis. In flip-flop mode (PUF_B high) it behaves like any flip-flop with Q and Q_N.
When CLK and PUF_B are both low, the equaliser E shorts the two slave nodes S and T, and two weak
bleeders hold them a little below the latch's trip point; when PUF_B rises again the slave falls
to the side that device mismatch prefers, which gives a device-unique bit. The cell is a tapless
row cell on the kit's CoreSite, 47 sites wide (22.56 x 3.78 um), drawn by ``jetsam-gen`` from
``generator/cells/jetsam_pufdff_1.cpp``. The schematic is the hand-written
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
I3/G3 are drawn the same way. G1d is an always-off copy of G1 on T, and its far side is MB, as
G1's is. G3 and G1d take their gates from a dummy clock pair: an inverter with its input on VSS
gives DCLKB and a second one DCLKI, which sit where CLKB and CLKI sit while CLK is low, also
below 0.25 V of supply where the clock inverters do not reach the rails. E is one NMOS between S
and T on the axis, driven by EQ = NOR(CLKI, PUF_B). The bleeders BT and BS, one long and narrow
NMOS from each storage node to VSS, share E's gate.

So each storage node has the same network of devices around it: an off write gate to MB and a
pass device into its inverter, with the same gate levels on both sides at every supply voltage.
In PUF mode and while the supply ramps CLK is low, and the clock wiring of G1 and G4 sits at the
potentials of the dummy clock wiring of G1d and G3, which is drawn as its mirror image (the
departures are listed below).

Each storage node drives a first inverter and then the output driver (T to Q, S to Q_N), so the
loads that the block puts on Q and Q_N never reach S and T. While EQ is high both first stages are
pulled low, so the output chain starts every evaluation from the same state. The slave devices are
0.30 um wide, which keeps the latch weak. E alone (0.96 um) sees only about half the supply as gate
drive, because it passes the equalised level; at 1.08 V and -40 C with slow devices that is near
threshold and the latch kept its stored value. The bleeders (0.15 / 2.00 um) add conductance from
S and T to VSS while EQ is high, so that the latch cannot hold a value against E, and pull the
equalised level a little below the trip point, where E has more gate drive. With them E
equalises within a 2 ns PUF_B pulse at 1.08 V, also at -40 C with slow devices (Results). ``study/equaliser`` gives the runs behind the sizes of E and the latch, and its section
Cold corner those behind the bleeders.

.. list-table::
   :header-rows: 1

   * - device
     - type, width
     - gate
     - between
   * - G1 (MNG1, MPG1)
     - NMOS, PMOS, 0.30 um
     - CLKI, CLKB
     - MB and S
   * - G1d (MNG1D, MPG1D)
     - NMOS, PMOS, 0.30 um
     - DCLKI, DCLKB (always off)
     - MB and T
   * - G4 (MNG4, MPG4)
     - NMOS, PMOS, 0.30 um
     - CLKB, CLKI
     - S and I4
   * - G3 (MNG3, MPG3)
     - NMOS, PMOS, 0.30 um
     - DCLKB, DCLKI (always on)
     - T and I3
   * - dummy clock pair (MNDC1, MPDC1, MNDC2, MPDC2)
     - NMOS, PMOS, 0.30 um
     - VSS, DCLKB
     - outputs DCLKB, DCLKI
   * - E (MNE)
     - NMOS, 0.96 um
     - EQ
     - S and T
   * - bleeders BT, BS (MNBT, MNBS)
     - NMOS, 0.15 um, L = 2.00 um
     - EQ
     - T and VSS, S and VSS

Layout
------

.. list-table::
   :header-rows: 1

   * - from the left edge
     - content
   * - 0.26 um
     - Q output driver (Q wall at 0.26 um), then the NOR that makes EQ (PUF_B pad at 1.14 um)
   * - 2.7 um
     - clock inverters, CLKB = !CLK and CLKI = !CLKB (CLK pad at 3.52 um)
   * - 4.4 um
     - master latch (D wall at 4.37 um)
   * - 6.8 to 19.3 um
     - slave, mirror image about E's gate at x = 13.03 um: MB | G1 | S | G4, I4 | first stage of T,
       J, pull-down | BT | E | BS | pull-down, J, first stage of S | I3, G3 | T | G1d | MB
   * - 19.9 um
     - dummy clock pair
   * - 21.6 um
     - Q_N output driver (Q_N wall at 22.14 um)

Pin positions, from the cell's lower left corner:

.. list-table::
   :header-rows: 1

   * - pin
     - Metal1 shape, um
   * - Q
     - wall, x 0.18 to 0.34, y 0.48 to 3.30
   * - PUF_B
     - pad, x 1.01 to 1.22, y 1.54 to 2.04
   * - CLK
     - pad, x 3.24 to 3.60, y 1.64 to 1.94
   * - D
     - x 4.29 to 4.45, y 1.365 to 1.975, with a tab x 4.17 to 4.37, y 1.365 to 1.895, on the
       middle of the D wall
   * - Q_N
     - wall, x 22.055 to 22.215, y 0.48 to 3.30

Against the drawing before, the bleeders moved Q_N from 18.28 to 22.14 um; Q, PUF_B, CLK and D
did not move.
D's pin is the part of its wall under the two Metal2 tracks that stay free over it, with a tab
into the gap on its left, so that one of the block's vertical Metal2 tracks crosses it wherever
the cell sits. With the pin on the whole wall one of the 8 flip-flops of jetsam_block, and with
the pin on the window without the tab two of them, had no access point for D (DRT-0073); with the
tab all 8 route. CLK and PUF_B stay left of the slave, at y = 1.79 um, so the macro's Metal4 stubs
reach them across the slave on its axis.

NMOS devices sit on y = 0.48 um, so that their gates keep pSD.j from the tie strips of a kit cell
in the row below; PMOS devices hang from y = 3.30 um, pSD.i inside the kit's pSD band. The NWell
(1.75 to 4.17 um) and pSD (1.76 to 3.60 um) bands run over the whole width and 0.24 um and 0.07 um
past each side, as in the kit's cells, so the cell abuts any of them in every flip. Inside the
cell the NWell band has one notch, x 10.555 to 15.505 um up to y = 3.55 um (NW.a leaves 0.62 um
above it), over the bleeders and E, where the PMOS row is empty. There both crossovers run over
the substrate. Over the NWell the T crossover took 0.18 fF more from VDD than the S crossover
along the bleeders (``study/powerup`` balance), which made the power-up response lean +9.4 mV at
a 10 ns ramp and gave a power-up share of 0.77; with the notch the lean is +0.59 mV.

Each bleeder is a 0.15 um strip of diffusion under a 2.00 um gate, at the bottom of the NMOS row,
from the pull-down's VSS column into E's diffusion. Its gate joins the EQ poly of E's pad through a
poly line on its centre, which runs on under the T crossover as E's and the pull-downs' gates do.

S and T stay on Metal1 and below. Their crossovers run on two Metal1 tracks, S below E's gate pad
and T above it, at equal distance. Each first stage's NMOS drain sits at the end of its
diffusion, and a poly jumper J in the gap beside it runs under the crossovers to the PMOS drain,
so the two drains meet without a Metal2 riser and MB can cross the slave on Metal2.

The cell's Metal2 runs on seven tracks at the Metal2 pitch (0.41 um), centred on E's pad at
y = 1.875 um; the outer two keep 0.46 um from the top and bottom edges. The block's power grid
drops a via stack onto the rails wherever a TopMetal1 stripe crosses a row, and the stack's
Metal2 pad, centred on the rail, needs M2.e (0.24 um) to any other Metal2. All Metal2 of the cell
is an obstruction in the LEF.

.. list-table::
   :header-rows: 1

   * - track (centre)
     - over the master
     - over the left half of the slave
     - over the right half
   * - +3, 3.105 um
     - CLKI, from its wall, for G4's PMOS gate
     - free
     - free
   * - +2, 2.695 um
     - EQ, from the NOR
     - CLKI to G4's PMOS gate
     - DCLKI to G3's PMOS gate
   * - +1, 2.285 um
     - CLKB, from its wall to the master's gates
     - EQ, over the T crossover
     - EQ, its mirror image
   * - 0, 1.875 um
     - free over D, then CLKB
     - CLKB to G1's PMOS gate; EQ, on E's pad
     - DCLKB to G1d's PMOS gate; EQ
   * - -1, 1.465 um
     - free over D
     - MB from its wall; EQ, over the S crossover
     - MB to G1d's far side; EQ
   * - -2, 1.055 um
     - CLKI, to the master's feedback gate
     - CLKI to G1's NMOS gate; MB across the slave
     - DCLKI to G1d's NMOS gate; MB
   * - -3, 0.645 um
     - n1T, to the Q driver
     - n1T, from its first stage
     - n1S, to the Q_N driver

Beside the master's supply stubs CLKB, EQ and the upper CLKI run step down one track each to
their slave tracks. EQ lies over both crossovers and on the middle track in mirror image, so it
couples to S and T alike when it falls at the release, and it is low in flip-flop mode and
while the supply ramps; with MB and the clock lines it covers S and T from the routing above.
MB crosses the slave on the track below the S crossover, 0.27 um from its lower edge and below
the EQ line that covers it.

Three Metal1 fills set the power-up balance (see Power-up below), each a departure from the
mirror image: CLKI reaches 0.17 um above G4's PMOS pad, where DCLKI fills G3's column to its
top; CLKB fills G4's column from its NMOS pad to the NMOS row's bottom, where DCLKB reaches only
0.57 um below G3's; and DCLKB starts 0.04 um higher in G1d's column than CLKB in G1's. The
columns of G1 and G1d are filled with Metal1, CLKI (DCLKI) from the NMOS pad and CLKB (DCLKB)
from the PMOS pad, which keeps S and T from the MB walls.

Within 5.33 um of the axis, from G1's far side to G1d's, Activ, NWell, pSD, Via1 and Metal2 are
exact mirror images, and poly and contact depart only in the two crossover rows
(``tests/test_symmetry.py``). The departures that ``python3 study/symmetry.py
build/gds/jetsam_pufdff_1.gds jetsam_pufdff_1 13.03 5.33 8/0 5/0 6/0`` lists are the gate pads
of the two crossovers (0.44 um2 of poly, 0.20 um2 of contact) and 0.55 um2 of Metal1: the crossovers' ends at the S and T walls and the first two fills above.

Power-up
--------

While VDD ramps with CLK low, neither slave inverter conducts until VDD passes the thresholds, so
S and T first follow VDD through their capacitance to every net that rises with it: VDD itself,
CLKB and DCLKB, PUF_B, MB while D is low, and through the first output stages N1T and N1S. The
latch then amplifies whatever difference that capacitive division left. The division is sharp.
In the trim runs of ``study/powerup`` 0.1 fF more from S to VDD moved the power-up offset of an
earlier drawing by -5.5 mV and 0.1 fF more from T to VDD by +5.3 mV (``offset_sensitivity.txt``),
against a random spread of roughly 13 mV. In PUF mode all these nets are static.

Over slower ramps the capacitive division fades and the leakage around S and T sets the value,
because the latch resolves only once VDD passes about 0.35 V. On the drawings before this one,
G1 joined S to MB, which follows VDD while D is low, and G1d joined T to VSS, and G1 and G4 saw
the clock inverters' levels, which do not reach the rails below about 0.25 V, where G3 and G1d
sat on the rails. With D low the power-up offset reached about -30 mV at 125 C from 100 us on and
-22.7 mV at 10 ms and 25 C, and only 10 of 200 samples powered up to 1 at 100 us and 125 C.
``study/powerup`` found the change in edited copies of the netlist: G1d's far side on MB and G3's
and G1d's gates on a dummy clock pair, together; neither helps alone. This drawing carries it
(see Operation and Layout), so each storage node has the same leakage network around it.

Drawings, by trim offset at a 10 ns ramp and 25 C and by the shares of the spec rows (typical,
200 samples; ``powerup_trim.sp`` of ``study/powerup`` for the offsets, the spec check of
``signoff run --only spec`` for the shares):

.. list-table::
   :header-rows: 1

   * - figure
     - first drawing
     - gate columns trimmed
     - Metal2 off the rails
     - slave redraw
     - this drawing, with the bleeders
   * - trim offset, D low / D ramping with VDD
     - +2.47 / +9.87 mV
     - -0.82 / +1.17 mV
     - +0.66 / +2.90 mV
     - -0.14 / -0.09 mV
     - +0.59 / +0.83 mV
   * - power-up share, 1.08 / 1.20 / 1.32 V, 25 C
     - 0.575 / 0.575 / 0.575
     - 0.505 / 0.505 / 0.505
     - 0.525 / 0.525 / 0.53
     - 0.515 / 0.515 / 0.515
     - 0.485 / 0.485 / 0.485
   * - power-up share, 1.20 V, 125 C
     - 0.61
     - 0.53
     - 0.535
     - 0.51
     - 0.465
   * - power-up share, 1 us ramp, 125 C, D low / D rising
     - 0.415 / not run
     - 0.395 / not run
     - 0.41 / 0.56
     - 0.515 / 0.53
     - 0.465 / 0.525
   * - power-up share, 100 us ramp, 125 C
     - not run
     - 0.05
     - 0.05
     - 0.51
     - 0.58
   * - power-up share, 10 ms ramp, 25 C
     - not run
     - not run
     - 0.09
     - 0.51
     - 0.575
   * - PUF-mode share, 1.08 / 1.20 / 1.32 V, 25 C
     - 0.535 / 0.53 / 0.53
     - 0.54 / 0.53 / 0.545
     - 0.54 / 0.53 / 0.53
     - 0.54 / 0.54 / 0.54
     - 0.475 / 0.46 / 0.475
   * - systematic PUF-mode offset, worst corner (``puf_offset``)
     - 0.26 mV
     - 0.68 mV
     - 0.47 mV
     - 0.62 mV
     - 1.31 mV

The 1 us shares of the first two drawings and the 100 us share of the second are from
``study/powerup`` share, run before the rows existed. On the slave redraw the study driver counts
the same ones as the rows at 1 us (103 and 106 of 200), 100 us (102) and 10 ms (102). The shares
of this drawing are those of ``signoff run --only spec`` on it.

Trim offset of this drawing against the ramp, no mismatch, 1.20 V (``study/powerup``,
``offset_ramps_bleeders.txt`` and ``offset_ramps_bleeders_dhigh.txt``), mV:

.. list-table::
   :header-rows: 1

   * - ramp
     - 25 C, D low
     - 125 C, D low
     - 25 C, D ramping
     - 125 C, D ramping
   * - 10 ns
     - +0.592
     - -0.729
     - +0.834
     - -0.689
   * - 100 ns
     - +0.154
     - -1.982
     - +0.623
     - -1.463
   * - 1 us
     - -0.643
     - -2.783
     - -0.213
     - -1.014
   * - 10 us
     - -2.799
     - -0.186
     - -2.111
     - +0.783
   * - 100 us
     - -3.865
     - +0.424
     - -1.443
     - +0.557
   * - 1 ms
     - -0.326
     - +0.490
     - +0.178
     - +0.580
   * - 10 ms
     - +0.150
     - +0.498
     - +0.197
     - +0.580

On the slave redraw, before the bleeders, every entry lay within 1.3 mV of zero, inside the 2.5 mV
aimed at. The bleeders move the slow ramps at 25 C and 1 us at 125 C by -1.5 to -2.6 mV, and
10 us and 100 us at 25 C with D low lie outside 2.5 mV; no row is at those two, and the rows at
1 us, 100 us and 10 ms hold (table above). ``study/powerup`` (The bleeders) traces most of the
move to the bleeders as devices, which conduct a little while EQ is not yet held low early in
the ramp.

Three paths of the earlier drawings stay closed. n1T's run is kept off CLKB over the master (the
first drawing's 1.01 fF gave +2.4 mV). S and T keep away from MB: the columns of G1 and G1d are
filled with clock Metal1, and MB crosses the slave below the S crossover under an EQ line, so
that S and T take 0.117 and 0.113 fF from MB (0.08 fF on S alone made the first drawing follow D
by 7.4 mV). EQ covers both crossovers in mirror image (0.519 and 0.511 fF with the bleeders'
gates), because EQ falls at the release: with CLKB and DCLKB over the S crossover instead, a
trial drawing gave 2.65 mV of PUF-mode offset and a PUF-mode share of 0.38. The T crossover runs
nearer the PMOS side, whose nets rise with the supply, and with every fill in mirror image a
first version of the slave redraw leaned +8.8 mV at 10 ns; the three Metal1 fills of the Layout
section set it to -0.14 mV with D low and -0.09 mV with D ramping, and the NWell notch keeps the
bleeders' stretch of the crossovers from adding to it (+0.59 and +0.83 mV on this drawing).

In jetsam_block PUF_B comes from the PUF_B buffer of jetsam_spinedrv_4, not from an ideal source
that equals VDD, as in puf_slice. While VDD is low the buffer's output lags it, so EQ is not held
low and E and the bleeders act early in the ramp (in the nominal run at the fast corner and a 100
us ramp, probed and not kept, PUF_B was 0.16 V, EQ 0.09 V and S and T below 8 mV when VDD passed
0.2 V, and EQ fell below 3 mV as VDD passed 0.26 V). With CLK held at VSS by an ideal source the
shares of ones are below, 200 samples each (``signoff sim`` with ``benches/puf_spine.sp`` as at
commit 8d8da8b, ``study/powerup/results/spine_shares.txt``): the buffer's input follows VDD, its
output carries the flip-flop under test, seven more PUF_B pins and the routed wire of
jetsam_block, D is low, and Q carries the next bit's D pin.

.. list-table::
   :header-rows: 1

   * - corner
     - 1 ns
     - 10 ns
     - 1 us
     - 10 us
     - 100 us
     - 1 ms
     - 10 ms
   * - typ_1p20V_25C
     - 0.475
     - 0.495
     - 0.525
     - 0.51
     - 0.485
     - 0.52
     - 0.53
   * - slow_1p08V_125C
     - 0.48
     - 0.50
     - 0.47
     - 0.43
     - 0.495
     - 0.52
     - 0.525
   * - fast_1p32V_m40C
     - 0.465
     - 0.505
     - 0.545
     - 0.575
     - 0.56
     - 0.52
     - 0.535

With CLK on the ideal source every entry lies in the band; the ends are 0.43 (slow, 10 us) and
0.575 (fast, 10 us). These runs have D low only.

In the block CLK does not sit at VSS. reg_clk comes from u_clock_and, an sg13g2_and2_1 whose
inputs are low at power-up (in the routed block through a tree of clock buffers, also held low),
and carries the sixteen CLK pins of the register and its twin. Each
pin's clock inverter couples CLK to the rising supply, and while the gate's output NMOS is below
threshold it cannot hold CLK down: CLK sits near half VDD until VDD passes about 0.25 V at a
100 us ramp and about 0.4 V at 1 us (137 mV at most in the nominal run at 1 us of
``tests/test_bench_spine.py``). CLKB and CLKI then leave the levels of DCLKB and DCLKI, and G4's
PMOS, gated by CLKI, conducts less than G3's, gated by DCLKI, while the latch gains, so T rises
first and the slave leans to ones. In edited netlists of this drawing (trim runs of the kind of
``powerup_trim.sp`` with the and gate, made outside the repository and not kept) G4's PMOS gate
on DCLKI takes the offset at 100 us from +18 and +39 mV (typical, fast) to -5 mV; G4's NMOS
gate or G1's gates on the dummy pair move it by under 2 mV. ``benches/puf_spine.sp`` drives CLK
this way; shares of ones, 200 samples each (``signoff sim`` at commit 05e8a72,
``study/powerup/results/spine_and2_shares.txt``):

.. list-table::
   :header-rows: 1

   * - corner
     - 10 ns
     - 1 us
     - 100 us
   * - typ_1p20V_25C
     - 0.625
     - 0.69
     - 0.82
   * - slow_1p08V_125C
     - 0.665
     - 0.84
     - 0.56
   * - fast_1p32V_m40C
     - 0.64
     - 0.715
     - 0.985

Eight of the nine miss the band, and the rows ``puf_spine_powerup_100us`` and
``puf_spine_powerup_short`` stay in ``signoff/pending``. The cell is not changed: with G3 always
on, its gates are static, while G4's follow whatever level CLK has, and none of the changes tried
on edited netlists brought every ramp into the band (the pending rows give the best figures).

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - size
     - 22.56 x 3.78 um, 85.28 um2 (kit sg13g2_dfrbp_1: 13.92 x 3.78 um, 52.62 um2)
     - ``signoff run``, lvs figure ``jetsam_pufdff_1.area_um2``
   * - devices
     - 45 (sg13_lv, L = 0.13 um; the bleeders 2.00 um)
     - lvs
   * - DRC, abutment, LVS, LEF, original
     - pass
     - ``signoff run signoff/jetsam.toml``
   * - agreement, 50 samples, 2 ns pulse
     - 50/50 at 1.08, 1.20 and 1.32 V at 25 C and at 1.20 V and 125 C, typical devices; at 1.08 V
       and -40 C 46/50 with slow devices (four unresolved at the read), 50/50 with typical and
       fast ones
     - ``signoff run --only spec``, extracted
   * - systematic offset, no mismatch
     - -0.27 mV with either output loaded by 5 fF
     - ``study/equaliser``, schematic without parasitics
   * - CLK to Q, no load, 1.20 V
     - 300 ps falling, 341 ps rising
     - ``study/equaliser``, schematic without parasitics

The sign-off command prints two values under one figure name for the area. In the run of
``signoff run signoff/jetsam.toml`` on the layout above, the figures line gives
``jetsam_pufdff_1.area_um2=85.277``, the area inside the prBoundary that lvs reports, while the
stretch note of the row ``pufdff_area`` says "missed: 101.1456 um2 (at most 52.62) at the bounding
box of jetsam_pufdff_1", which includes the NWell overhang (23.04 x 4.39 um). Measured the same
two ways, the kit's sg13g2_dfrbp_1 is 52.62 um2 and 63.2 um2. The stretch row gates nothing, so
this is no pending row; the unmet area target stands as ``release1:area:jetsam_pufdff_1``.

On the extracted netlist, the benches ``benches/puf_slice.sp`` and ``benches/puf_offset.sp``
give a power-up share of ones of 0.485 at 25 C and 0.465 at 125 C, 0.465 with a 1 us ramp at
125 C (0.525 with D rising with the supply), 0.58 at 100 us and 125 C and 0.575 at 10 ms and
25 C, a PUF-mode share of 0.46 to 0.475 at 25 C and 0.50 at 125 C, agreement of 1.00 at 25 C and
125 C, a longest settle time of 2.40 ns and a systematic offset of at most 1.31 mV
(``signoff run --only spec`` on this drawing). With PUF_B from jetsam_spinedrv_4, a 100 us ramp
and CLK on an ideal 0 V source the power-up share was 0.485, 0.495 and 0.56 at the typical, slow
and fast corners; with CLK from an sg13g2_and2_1 held low, as in jetsam_block, it is 0.82, 0.56
and 0.985, and 0.625 to 0.84 at 10 ns and 1 us, so ``puf_spine_powerup_100us`` and
``puf_spine_powerup_short`` are pending (Power-up). Fourteen of the fifteen slice rows pass;
puf_slice_agree_cold is 0.92 with slow devices at 1.08 V and -40 C (1.00 with typical and fast
ones) and stays in ``signoff/pending``: four of 50 slaves are still unresolved 5 ns after
release. The stored value no longer reaches them: at the end of the 2 ns pulse T - S differs by at
most 8 uV between the evaluation after ones and the one after zeros (``study/equaliser``, section
Cold corner). *PUF study of jetsam_pufdff_1* gives the runs, the capacitance balance of S and T
and the kit's mismatch parameters, and Power-up above the changes that brought the power-up
share into the band at every ramp run with CLK held at VSS by an ideal source: 10 ns to 10 ms with
an ideal PUF_B (the rows, typical devices), and 1 ns to 10 ms at the three corners with PUF_B from
jetsam_spinedrv_4, D low. With CLK from a real driver held low it leans to ones from 10 ns to
100 us, most at 100 us and the fast corner.

Timing and views
----------------

Liberty at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C is in ``lib/``, written by the
characteriser (*Characterisation*) from the extracted netlist, and the Verilog model is
``cells/jetsam_pufdff_1/jetsam_pufdff_1.v``. Both describe flip-flop mode only. The model gives x
on Q and Q_N while CLK and PUF_B are both low, and after PUF_B rises with CLK low, until the next
rising CLK. Its specify numbers are the typical Liberty's at 0.0966 ns and 0.0234 pF for delays
and at 0.0186 ns for setup, hold and pulse widths, written by ``python3 -m char.specify``.

Q is about 0.30 ns slower than Q_N, because the master writes S through G1 and T follows only
through I3 and G3. The bleeders add their drains and the longer crossovers to S and T: against
the slave redraw, CLK to Q grew by 58 / 52 ps (rise / fall) and CLK to Q_N by 18 / 10 ps at the
point below, 98 / 89 ps at slow_1p08V_125C, and the minimum high pulse of CLK by 36 ps. The
typical figures below come from the run recorded in ``doc/runs/char_jetsam.json``; *Comparison
with the kit* sets them beside the kit's flip-flops.

.. list-table::
   :header-rows: 1

   * - figure (typ_1p20V_25C)
     - value
   * - CLK to Q, rise / fall (0.0966 ns, 0.0234 pF)
     - 716 / 634 ps
   * - CLK to Q_N, rise / fall (0.0966 ns, 0.0234 pF)
     - 413 / 388 ps
   * - setup of D, rise / fall (0.0186 ns)
     - -10 / 24 ps
   * - hold of D, rise / fall (0.0186 ns)
     - 31 / -10 ps
   * - minimum CLK pulse, high / low (0.0186 ns)
     - 264 / 122 ps
   * - input capacitance D / CLK / PUF_B
     - 6.94 / 2.83 / 1.93 fF
   * - leakage, mean of the eight flip-flop states
     - 503 pW

D's 6.9 fF is taken with CLK low, when the master's transmission gate joins D to the input of
the master's inverter. Over all its input states the arcs check of ``signoff run
signoff/jetsam.toml`` finds 1.63 to 6.94 fF on D at the typical corner, the low end with CLK
high.
