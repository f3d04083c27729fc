jetsam_spinedrv_4
=================

Overview
--------

jetsam_spinedrv_4 holds three non-inverting buffers that drive the spines of jetsam_prbs32:
CLK_SPINE = CLK, PUF_B_SPINE = PUF_B and LOAD_SPINE = LOAD. Each buffer has the device sizes of
the kit's sg13g2_buf_4, about four times the drive of sg13g2_buf_1. The cell sits in row 0 of the
macro under the spine channel, and its outputs lie under the Metal3 spines, where the macro drops
a Via1 and Via2 stack onto each. It is drawn by ``jetsam-gen`` from
``generator/cells/jetsam_spinedrv_4.cpp`` as a tapless row cell on the kit's CoreSite, 24 sites
wide (11.52 x 3.78 um, 43.55 um2, the area of three sg13g2_buf_4). The schematic is the
hand-written ``cells/jetsam_spinedrv_4/jetsam_spinedrv_4.cdl``.

Pins
----

The spine window is the four sites from x = 2.40 to 4.32 um, the sixth to ninth sites of the
cell. The macro places the cell with this window under its spine channel (two jetsam_tapcap,
1.92 um), so the cell reaches 2.40 um under column A and 7.20 um under column B. The four spines
run over the sites' centres, LOAD_A at 2.64, CLK at 3.12, PUF_B at 3.60 and LOAD_B at 4.08 um;
Metal3's width and space (0.20 and 0.21 um, the Mn rules) fit a site's pitch. Each output has a
Metal1 landing of 0.29 x 0.29 um at its spine's x, which takes a Via1 with its Metal1 ends either
way, and the cell has no Metal2 within 0.355 um of any spine's x, so the stack's Metal2 pad keeps
M2.b to the cell's own. LOAD_SPINE lands under LOAD_B, and the macro's Metal4 join in row 0 takes
it on to LOAD_A.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
     - Metal1 pin, um from the lower left corner
   * - CLK, PUF_B, LOAD
     - input
     - from the macro's pins on its bottom edge
     - pads x 0.34 to 0.63, 7.39 to 7.68 and 11.045 to 11.335, each y 1.55 to 1.87
   * - CLK_SPINE
     - output
     - CLK, onto the CLK spine
     - landing centred on (3.12, 1.71), on the buffer's last output wall at x = 3.12
   * - PUF_B_SPINE
     - output
     - PUF_B, onto the PUF_B spine
     - landing centred on (3.60, 1.475)
   * - LOAD_SPINE
     - output
     - LOAD, onto the LOAD_B spine
     - landing centred on (4.08, 1.945)
   * - VDD, VSS
     - supply
     - Metal1 rails, 0.44 um wide, centred on the top and bottom edges
     -

Circuit
-------

Each buffer is a first inverter driving an output inverter, as in sg13g2_buf_4. The first stage
has two fingers and the output stage four, all sg13_lv at L = 0.13 um:

.. list-table::
   :header-rows: 1

   * - device
     - CLK
     - PUF_B
     - LOAD
     - width, um
   * - first stage NMOS
     - MNCLK1
     - MNPUF1
     - MNLOAD1
     - 0.74 (2 x 0.37)
   * - first stage PMOS
     - MPCLK1
     - MPPUF1
     - MPLOAD1
     - 1.68 (2 x 0.84)
   * - output NMOS
     - MNCLK2
     - MNPUF2
     - MNLOAD2
     - 2.96 (4 x 0.74)
   * - output PMOS
     - MPCLK2
     - MPPUF2
     - MPLOAD2
     - 4.48 (4 x 1.12)

The inner nets are N1CLK, N1PUF_B and N1LOAD. The schematic has 12 devices, the layout 36
fingers.

Loads
-----

The loads and the run that measured them are in ``study/spine_load`` (*Spine loads of
jetsam_spinedrv_4*). Pin capacitance is taken from the slow Liberty, jetsam_pufdff_1's for CLK and
PUF_B and jetsam_scanmux_1's for LOAD (3.80 fF). Metal3 and Metal4 use the OpenROAD RC fit in the
kit's ``libs.tech/librelane/config.tcl`` (Metal3 1.543 ohm and 0.183 fF a um, Metal4 0.631 ohm
and 0.166 fF a um). Each spine segment and each stub is a pi, and the vias are left out. The
stubs run from the spine to the centre of the pin pad, in both columns.

.. list-table::
   :header-rows: 1

   * - spine
     - pins
     - Metal3, um
     - Metal4, um
     - C, fF
     - slew at the farthest pin, rise / fall, ps
   * - CLK
     - 32 jetsam_pufdff_1 CLK, 87.6 fF
     - 65
     - 643 (16 x 19.86 and 16 x 20.34)
     - 206.5
     - 340 / 273
   * - PUF_B
     - 32 jetsam_pufdff_1 PUF_B, 59.4 fF
     - 65
     - 717 (16 x 22.65 and 16 x 22.17)
     - 190.6
     - 316 / 254
   * - LOAD_A and LOAD_B
     - 32 jetsam_scanmux_1 LOAD, 121.7 fF
     - 130
     - 820 (32 x 25.585 and the 1.44 um join)
     - 282.0
     - 456 / 366

The slews are those of ``python3 study/spine_load/run.py`` on the extracted cell at
slow_1p08V_125C (ss, 1.08 V, 125 C) with a 0.0966 ns input slew, recorded in
``study/spine_load/results/slow_1p08V_125C.md``. From the input to the farthest pin the delays
are 369 / 318 ps (CLK), 352 / 303 ps (PUF_B) and 450 / 386 ps (LOAD), rise / fall, with
jetsam_pufdff_1 22.56 um wide. The kit's sg13g2_buf_4 into the same CLK spine gives a slew of
338 / 272 ps and a delay of 366 / 321 ps in the same run, so we kept its sizes for all three
buffers. The CLK spine's slew is less than a seventh of the largest slew of the Liberty tables
(2.507 ns). LOAD carries the largest load and is the
slowest. LOAD has a whole clock period to reach the muxes, while CLK's slew enters every
flip-flop's timing.

Layout
------

.. list-table::
   :header-rows: 1

   * - from the left edge
     - content
   * - 0.485 to 3.63 um
     - CLK buffer: first stage, then the output stage with its last output wall at 3.12 um
   * - 3.60 and 4.08 um
     - PUF_B_SPINE and LOAD_SPINE landings in the gap between the rows
   * - 4.39 to 7.535 um
     - PUF_B buffer, mirrored, with its output stage on the left and its input pad at 7.535 um
   * - 8.045 to 11.19 um
     - LOAD buffer, mirrored in the same way

One routine draws a buffer and is called three times. Along a buffer the contact columns are
supply, N1, supply (shared by both stages), then output, supply, output, supply, with a gate
between each pair. The first stage's diffusion is narrower, so it steps at the shared supply
column, whose contacts span the narrow part only. N1's gate pad sits on the first output gate,
with a pad's room to the output wall beside it. The input's gate pad sits over the first supply
column, with the poly filled to the first gate.

Inside each buffer, the input pad, N1's run from its wall to the output gates and the join of the
output walls share one Metal1 track at y = 1.71 um, in the middle of the gap between the rows.
The PUF_B buffer's output leaves on a tab along the bottom of that gap (y = 1.475 um) to its
landing under the PUF_B spine, above the CLK buffer's outer supply column. The LOAD buffer at the
right end reaches its landing on Metal2: from a Via1 on its first output wall it crosses the
PUF_B buffer at y = 2.74 um, over the middle of the PMOS row, and drops at x = 4.535 um onto a
tab along the top of the gap (y = 1.945 um) to the landing under LOAD_B. That Via1 lies 0.455 um
right of the LOAD_B spine, so its Metal2 pad keeps M2.b to a stack on the landing, and the
Metal2 stays clear of the input pads. This is the cell's only Metal2, and it keeps 0.46 um or
more from the top and bottom edges.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - size
     - 11.52 x 3.78 um, 43.55 um2
     - ``signoff run``, figure ``jetsam_spinedrv_4.area_um2``
   * - devices
     - 12 (36 fingers), sg13_lv, L = 0.13 um
     - lvs
   * - wiring capacitance
     - 9.70 fF
     - pex, figure ``jetsam_spinedrv_4.wiring_fF``
   * - DRC, abutment, LVS, PEX, LEF, original
     - pass
     - ``signoff run signoff/jetsam.toml --only drc,abutment,lvs,pex,lef,original``
   * - landings at the spines, Metal2 clear of the spines' columns
     - as in Pins
     - ``tests/test_spinedrv_drawing.py``

Timing
------

The Liberty at the three corners comes from ``make lib-update`` (``python3 -m char`` on the
netlist of ``signoff extract``, summary ``doc/runs/char_jetsam.json``), on the kit's load grid for
a drive of 4 (0.001, then 0.0936 to 1.2 pF), and the Verilog model's specify numbers from its
typical corner. Each buffer is measured with the other two inputs low. At the typical corner,
0.0966 ns and 0.0936 pF, each of the three arcs gives 166 / 144 ps (output rise / fall), against
166 / 146 ps of sg13g2_buf_4 from the same characteriser (*Comparison with the kit*).
