jetsam_dff_1
============

Overview
--------

jetsam_dff_1 is a positive-edge D flip-flop with Q and Q_N, the conventional baseline of
jetsam_pufdff_1. It is drawn by ``jetsam-gen`` from ``generator/cells/jetsam_dff_1.cpp``, which
calls the routines of ``generator/cells/flipflop.cpp`` that jetsam_pufdff_1 calls for its clock
inverters, master latch, write gate, clocked feedback and output stages, with the same device
sizes, rows and tracks. It is a tapless row cell on the kit's CoreSite, 25 sites wide
(12.00 x 3.78 um). The schematic is the hand-written ``cells/jetsam_dff_1/jetsam_dff_1.cdl``.
It serves as the flip-flop drawn the same way against which the symmetric slave is priced
(*Comparison with the kit*) and whose power-up lean is measured (*PUF study*).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
     - Metal1 shape, um from the lower left corner
   * - D
     - input
     - data, captured on the rising edge of CLK
     - x 3.015 to 3.175, y 1.365 to 1.975, with a tab x 2.895 to 3.095, y 1.365 to 1.895
   * - CLK
     - input
     - clock
     - pad, x 1.965 to 2.325, y 1.64 to 1.94
   * - Q, Q_N
     - output
     - D and its complement after the last capture
     - walls at x 0.18 to 0.34 and 11.19 to 11.35, y 0.48 to 3.30
   * - VDD, VSS
     - supply
     - Metal1 rails, 0.44 um wide, centred on the top and bottom edges
     -

Circuit
-------

The master is jetsam_pufdff_1's: a transmission-gate latch, transparent while CLK is low, with a
clocked-inverter feedback. The write gate G1 passes MB onto S while CLK is high. In the slave, I4
drives S through the clocked G4 and I3 drives T directly, as in any master-slave flip-flop. T
drives Q and S drives Q_N, each through a first stage and the output driver.

What jetsam_pufdff_1 has beyond this, and why the baseline has none of it:

.. list-table::
   :header-rows: 1

   * - jetsam_pufdff_1
     - jetsam_dff_1
     - follows from
   * - NOR for EQ, PUF_B pin
     - none
     - no PUF mode
   * - equaliser E, pull-downs of both first stages
     - none
     - nothing to equalise, so nothing to hold the first stages against
   * - G3, always on, in I3's stack
     - none, I3 drives T
     - G3 only makes I3's stack the mirror image of I4's with G4
   * - G1d, always off, from T to MB
     - none
     - G1d only mirrors G1's diffusion and leakage on T
   * - dummy clock pair DCLKB, DCLKI
     - none
     - it only drives the gates of G3 and G1d
   * - Metal2 EQ and MB over the slave
     - none
     - the EQ shield and MB's run to G1d's far side serve the mirror image

Devices, both cells (all sg13_lv, L = 0.13 um, widths in um):

.. list-table::
   :header-rows: 1

   * - device
     - jetsam_pufdff_1
     - jetsam_dff_1
   * - clock inverters MNCI1/MPCI1, MNCI2/MPCI2
     - 0.64 / 0.84
     - 0.64 / 0.84
   * - master TGIN, feedback FB0/FB1
     - 0.42
     - 0.42
   * - master inverter MI
     - 0.64 / 0.84
     - 0.64 / 0.84
   * - write gate G1
     - 0.30
     - 0.30
   * - clocked feedback G4, I4
     - 0.30
     - 0.30
   * - I3
     - 0.30, through G3 (0.30)
     - 0.30, to T
   * - G1d
     - 0.30
     - -
   * - E
     - 0.96 (NMOS)
     - -
   * - NOR
     - 0.42 / 0.84
     - -
   * - dummy clock pair
     - 0.30
     - -
   * - first stages O1T, O1S
     - 0.42
     - 0.42
   * - first-stage pull-downs PDT, PDS
     - 0.42
     - -
   * - drivers Q, Q_N
     - 0.64 / 0.84
     - 0.64 / 0.84
   * - devices in all
     - 43
     - 28

Layout
------

.. list-table::
   :header-rows: 1

   * - from the left edge
     - content
   * - 0.26 um
     - Q output driver (Q wall at 0.26 um)
   * - 1.4 um
     - clock inverters (CLK pad at 2.25 um)
   * - 3.1 um
     - master latch (D wall at 3.095 um)
   * - 5.5 to 10.1 um
     - slave: MB | G1 | S | G4, I4 | first stage of T, J | J, first stage of S | I3 | T, with the
       two poly jumpers J either side of x = 8.42 um
   * - 10.6 um
     - Q_N output driver (Q_N wall at 11.27 um)

From the Q wall to G4 and I4 the drawing is jetsam_pufdff_1's, shifted left by the NOR's
1.275 um: the same routines draw the output driver, clock inverters, master, G1's column with its
fills, the S wall, G4 and its fills, and the Metal2 clock runs over the master. The first stages
and their jumpers J are drawn by the same routine, as a mirror pair about x = 8.42 um, without
the pull-downs' drains beyond J. S crosses to I3 and its first stage on the Metal1 track below
the centre, T to I4 and its first stage on the track above it, as in jetsam_pufdff_1. I3's gate
pad on the S crossover stands upright, so that the T wall can sit one contact pitch beside it.

Metal2 uses the same seven tracks, centred at y = 1.875 um, the outer two 0.46 um from the top
and bottom edges, so the cell sits under the platform's power grid like jetsam_pufdff_1:

.. list-table::
   :header-rows: 1

   * - track (centre)
     - over the master
     - over the slave
   * - +3, 3.105 um
     - CLKI, from its wall
     - free
   * - +2, 2.695 um
     - free
     - CLKI to G4's PMOS gate
   * - +1, 2.285 um
     - CLKB, from its wall to the master's gates
     - free
   * - 0, 1.875 um
     - free over D, then CLKB
     - CLKB to G1's PMOS gate
   * - -1, 1.465 um
     - free over D
     - free
   * - -2, 1.055 um
     - CLKI
     - CLKI to G1's NMOS gate
   * - -3, 0.645 um
     - n1T, to the Q driver
     - n1T and n1S, to their drivers

The drawing is 11.53 um from edge to edge of its content with the kit's Activ margins, which
rounds up to 25 sites; 0.47 um is left free right of the Q_N driver.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - size
     - 12.00 x 3.78 um, 45.36 um2 (jetsam_pufdff_1 85.28 um2, kit sg13g2_dfrbp_1 52.62 um2)
     - ``signoff run``, figure ``jetsam_dff_1.area_um2``
   * - devices
     - 28 (sg13_lv, L = 0.13 um)
     - lvs
   * - DRC, abutment, LVS, PEX, LEF, original, logic, Liberty, arcs, rebuilt
     - pass
     - ``signoff run signoff/jetsam.toml``
   * - shapes from the CLKI wall to I4's supply stubs
     - jetsam_pufdff_1's, shifted by 1.275 um, on every layer
     - ``tests/test_flop_drawing.py``
   * - power-up share of ones, 10 ns ramp, 1.20 V, 25 C, D low
     - 0.14 (28 of 200)
     - stretch row ``dff_slice_powerup``, ``signoff run --only spec``
   * - systematic power-up offset, 10 ns ramp, D low
     - -16.96, -16.62, -15.74 mV at the typical, slow and fast corners (jetsam_pufdff_1: -0.14
       to -0.40 mV)
     - ``study/powerup``, *PUF study of jetsam_pufdff_1*, Conventional baseline

Timing from the characteriser's run recorded in ``doc/runs/char_jetsam.json`` (Liberty in
``lib/``, specify numbers of ``cells/jetsam_dff_1/jetsam_dff_1.v`` written from the typical
Liberty by ``python3 -m char.specify``):

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - CLK to Q, rise / fall (0.0966 ns, 0.0234 pF), ps
     - 410 / 405
     - 646 / 643
     - 274 / 268
   * - CLK to Q_N, rise / fall, ps
     - 335 / 320
     - 521 / 501
     - 224 / 218
   * - setup of D, rise / fall (0.0186 ns), ps
     - -10 / 18.8
     - -13.8 / 32.5
     - -8.8 / 11.2
   * - hold of D, rise / fall, ps
     - 32.5 / -6.2
     - 53.8 / -10
     - 23.8 / -2.5
   * - minimum CLK pulse, high / low, ps
     - 142 / 106
     - 236 / 169
     - 89 / 66
   * - input capacitance D / CLK, fF
     - 6.91 / 2.83
     - 6.89 / 2.73
     - 6.98 / 2.93
   * - clock energy, D and Q at 0, fJ
     - 25.4
     - 20.6
     - 31.1
   * - leakage, mean of eight states, pW
     - 334
     - 1739
     - 600

Q is 50 to 142 ps slower than Q_N over the three corners, because T follows S through I3.
*Comparison with the kit* sets these beside jetsam_pufdff_1 and the kit's flip-flops.
