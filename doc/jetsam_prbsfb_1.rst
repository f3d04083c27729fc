jetsam_prbsfb_1
===============

Overview
--------

jetsam_prbsfb_1 forms the feedback of bit 0 of the macro: Y is A ^ B while PRBS is high and SIN
otherwise. A and B come from Q of bits 5 and 6, and Y drives SI of bit 0's jetsam_scanmux_1 one
row up, so the first seven bits form the x^7 + x^6 + 1 LFSR in PRBS mode. There is one in the
macro's driver row. It is drawn by ``jetsam-gen`` from ``generator/cells/jetsam_prbsfb_1.cpp``,
whose mux stage is jetsam_scanmux_1's, drawn by the same routine of
``generator/cells/logic.cpp``. It is a tapless row cell on the kit's CoreSite, 16 sites wide
(7.68 x 3.78 um, 29.03 um2). The schematic is the hand-written
``cells/jetsam_prbsfb_1/jetsam_prbsfb_1.cdl``.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
     - Metal1 shape, um from the lower left corner
   * - A, B
     - input
     - the two taps, Q of bits 5 and 6
     - A: x 1.94 to 2.865, y 1.42 to 1.63; B: x 1.315 to 2.53, y 1.81 to 2.02
   * - SIN
     - input
     - serial input of the macro
     - x 6.465 to 6.675, y 1.785 to 2.44
   * - PRBS
     - input
     - selects the feedback while high
     - x 4.405 to 5.475, y 1.015 to 1.225
   * - Y
     - output
     - to SI of bit 0
     - wall at x 7.34 to 7.50, y 0.48 to 3.30, widened to x 7.29 from y 1.835 up
   * - VDD, VSS
     - supply
     - Metal1 rails, 0.44 um wide, centred on the top and bottom edges
     -

As in jetsam_scanmux_1, every pin takes a via stack whose Metal2 pad clears the cell's own Metal2,
the cell has no Metal3, and its Metal2 lies left of SIN and Y. The pins of A and B overlap in x by
0.59 um, so stacks onto both are placed apart in x, A's towards the right end of its pin and
B's towards the left end of its own.

Circuit
-------

The XOR is a NOR and an AOI21: N1 = !(A + B), and X = !(A B + N1), which is A ^ B. X takes the
place of PD in the mux stage, and PRBS that of LOAD.

.. list-table::
   :header-rows: 1

   * - devices
     - function
     - NMOS / PMOS width, um
   * - MNNA, MNNB / MPNA, MPNB
     - NOR, N1 = !(A + B)
     - 0.42 / 0.64
   * - MNXA, MNXB, MNXN / MPXA, MPXB, MPXN
     - AOI21, X = !(A B + N1)
     - 0.42 / 0.64
   * - MNLI / MPLI
     - select inverter, PRBSB = !PRBS
     - 0.30 / 0.42
   * - MNPD, MNLP / MPPD, MPLP
     - clocked inverter of X, on while PRBS is high
     - 0.42 / 0.64
   * - MNSI, MNLS / MPSI, MPLS
     - clocked inverter of SIN, on while PRBS is low
     - 0.42 / 0.64
   * - MNY / MPY
     - output inverter
     - 0.64 / 0.84
   * - devices in all
     - 22, sg13_lv at L = 0.13 um
     -

The XOR's devices have the widths of the clocked inverters' stacks, so its rows line up with
theirs. X only drives the gates of one clocked inverter.

Layout
------

.. list-table::
   :header-rows: 1

   * - from the left edge
     - content
   * - 0.26 to 2.02 um
     - AOI21: VSS and q, gate B, VDD, gate A, X and q, gate N1, VSS and X
   * - 2.53 to 3.635 um
     - NOR: VSS and VDD, gate A, N1 (NMOS only), gate B, VSS and N1
   * - 4.145 to 7.42 um
     - mux stage, as in jetsam_scanmux_1 from its LOADB wall, with SIN's branch and the output
       inverter against the right edge

The NOR's output joins its NMOS middle to its PMOS end, so a wire in the channel could not pass
from its left side to its right. The AOI21 therefore sits left of the NOR, and N1, A and B leave
the NOR leftwards on three levels, N1 at y = 1.12 um, A at 1.525 um and B at 1.915 um. In the
AOI21 the PMOS pair's far sides (q) join at y = 2.305 um, under the VDD contacts. X joins the
AOI21's NMOS output to its PMOS output, and crosses the NOR and the mux's PRBSB wall, on Metal2:
from its Via1 at x = 1.395 um, y = 1.12 um up to y = 2.44 um and along it to the mux's PD pad
at x = 4.995 um. The other Metal2 is the mux stage's PRBSB hop (x 5.295 to 6.235 um). All Metal2
is 0.46 um or more from the top and bottom edges and is an obstruction in the LEF.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - size
     - 7.68 x 3.78 um, 29.03 um2
     - ``signoff run``, figure ``jetsam_prbsfb_1.area_um2``
   * - devices
     - 22 (sg13_lv, L = 0.13 um)
     - lvs
   * - wiring capacitance
     - 7.97 fF
     - pex, figure ``jetsam_prbsfb_1.wiring_fF``
   * - DRC, abutment, LVS, PEX, LEF, original
     - pass
     - ``signoff run signoff/jetsam.toml --only drc,lvs,abutment,pex,lef,original``
   * - pin landings, Metal2 right of SIN and Y, no Metal3
     - pass
     - ``tests/test_mux_pins.py``

Function and timing at the slow corner (ss, 1.08 V, 125 C) come from
``study/mux/mux_bench.py jetsam_prbsfb_1`` on the extraction of commit 7ce6ff0 (``signoff
extract``), recorded in ``study/mux/results/jetsam_prbsfb_1_slow_1p08V_125C.txt``. The inputs
walk all 64 single-input changes of the four inputs, each input edge 100 ps from 0 to 100%, and
Y is right after every step. Y drives SI of an extracted jetsam_scanmux_1 with its LOAD low and
0.5 fF for 5 um of Metal2 at 0.1 fF/um. Each figure is the largest over the settings of the other
inputs.

.. list-table::
   :header-rows: 1

   * - arc
     - delay, Y rise / fall, ps
     - 20-80% slew, Y rise / fall, ps
   * - A to Y
     - 350 / 366
     - 50 / 49
   * - B to Y
     - 331 / 355
     - 50 / 49
   * - SIN to Y
     - 179 / 188
     - 51 / 49
   * - PRBS to Y
     - 245 / 243
     - 51 / 49

Timing
------

The Liberty at the three corners comes from ``make lib-update`` (``python3 -m char`` on the
netlist of ``signoff extract``, summary ``doc/runs/char_jetsam.json``), and the Verilog model's
specify numbers from its typical corner. A and B are positive unate while the other is low and
negative while it is high (PRBS high), SIN is positive unate (PRBS low), and PRBS is positive
while A xor B is high and SIN low and negative in the opposite case. Each sense has a group with
its ``when``, and one group without a condition holds, entry by entry, the slowest of them.

At the typical corner, 0.0966 ns and 0.0234 pF, the groups without a condition give:

.. list-table::
   :header-rows: 1

   * - arc
     - delay, Y rise / fall, ps
   * - A to Y
     - 323 / 316
   * - B to Y
     - 311 / 311
   * - SIN to Y
     - 213 / 205
   * - PRBS to Y
     - 259 / 243

*Comparison with the kit* sets them beside sg13g2_xor2_1 followed by sg13g2_mux2_1. The
characterisation of this cell costs 202 to 225 core-seconds a corner, over the 60 planned
(*Characterisation*, Combinational cells).
