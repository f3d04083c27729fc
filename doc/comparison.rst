Comparison with the kit
=======================

Overview
--------

We compare jetsam_pufdff_1 and its conventional baseline jetsam_dff_1, drawn by the same
routines with the same devices, with the kit's two nearest flip-flops: sg13g2_dfrbp_1, which also
has Q and Q_N, and sg13g2_dfrbpq_1, which has Q only. All four go through the same characteriser
(*Characterisation*) on the netlists that ``signoff extract`` writes, at the same grid points and
corners. The kit's cells are held with RESET_B high. The kit's own Liberty at the same points is
given beside ours as a second reference.

The figures come from two runs of the same characteriser on an 8-core machine. ``make
lib-update`` characterised our five cells together and recorded
``doc/runs/char_jetsam.json``; ``make compare`` characterised the five kit cells, recorded
``doc/runs/char_kit.json`` and wrote the tables below with ``python3 -m char.compare``.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - area
     - width times height of the cell's LEF (inside the boundary)
   * - CLK to Q
     - 50% to 50%, at 0.0966 ns input slew and 0.0234 pF on Q
   * - setup, hold
     - D rising and falling, at 0.0186 ns on D and on CLK, by the 10% push-out criterion
   * - clock energy
     - energy drawn from VDD for one rising and one falling CLK edge at 0.0966 ns, with D and Q
       at 0, so that no output moves
   * - leakage
     - mean over the eight states of CLK, D and Q (the kit's Liberty: mean over its states with
       RESET_B high)

The combinational slices are compared at the typical corner with the kit cells that would do
their work. ``make compare`` characterises sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_4 with the
kit's flip-flops, and ``python3 -m char.compare`` then writes a table for each slice that is in
``doc/runs/char_jetsam.json``, or, while none is, a table for each kit cell against the kit's
Liberty.

.. list-table::
   :header-rows: 1

   * - slice
     - kit counterpart
     - how its figures are formed
   * - jetsam_scanmux_1
     - sg13g2_mux2_1
     - SI, PD and LOAD stand for A0, A1 and S
   * - jetsam_prbsfb_1
     - sg13g2_xor2_1 driving A1 of sg13g2_mux2_1
     - areas and leakage added; A and B take the xor's arc plus the mux's A1 arc, delays and
       energies added; SIN and PRBS take A0 and S
   * - jetsam_spinedrv_4
     - three sg13g2_buf_4
     - three times the area and leakage, one buffer's delay and energy for each of the three arcs

Delays are those of each arc's group without a condition, which holds the slowest side state, at
0.0966 ns and 0.0234 pF (0.0936 pF for a drive of 4, the second load of the kit's grid for such a
cell). Energy is the rise plus fall internal energy of the arc at the same point, and leakage the
mean over the input states.

Results
-------

.. include:: comparison_table.rst

The symmetric slave's price, against jetsam_dff_1 drawn the same way, at the typical corner:

.. list-table::
   :header-rows: 1

   * - figure
     - jetsam_dff_1
     - jetsam_pufdff_1
     - difference
   * - area
     - 45.36 um2, 25 sites
     - 85.28 um2, 47 sites
     - +39.92 um2, +88%
   * - CLK to Q, rise / fall
     - 410 / 405 ps
     - 716 / 634 ps
     - +306 / +229 ps
   * - CLK to Q_N, rise / fall
     - 335 / 320 ps
     - 413 / 388 ps
     - +78 / +68 ps
   * - clock energy
     - 25.4 fJ
     - 30.2 fJ
     - +4.9 fJ, +19%
   * - leakage
     - 334 pW
     - 503 pW
     - +169 pW, +51%
   * - setup, hold
     - -10 / 19 ps, 32 / -6 ps
     - -10 / 24 ps, 31 / -10 ps
     - within 5 ps

The area is the NOR, the equaliser with the two pull-downs and the two bleeders, G3, G1d, the
dummy clock pair, and the Metal2 EQ shield and MB run that the mirror image needs: 17 devices and
22 sites, eight of them the bleeders' 2.00 um gates. CLK to Q_N, which comes from S, grows by 68
to 78 ps; CLK to Q, which comes from T one inverter later, by 229 to 306 ps. T follows S through
I3 alone in jetsam_dff_1, and through I3 and G3 in series in jetsam_pufdff_1, where T also
carries G1d's diffusion, E's and BT's drains and a crossover 3.86 um longer. The clock energy
grows by the NOR's CLKI input and the longer clock wiring over the wider slave; the runs do not
split it further. Setup and hold are set by the master, which both cells share, and differ by
5 ps at most.

Against the kit, jetsam_dff_1 is 14% smaller than sg13g2_dfrbp_1 (45.36 against 52.62 um2, with
no reset), but CLK to Q is 1.6 times as long (410 and 405 ps against 259 and 247 ps): its slave
devices are 0.30 um wide, the sizes of jetsam_pufdff_1, which keep the latch weak enough for the
equaliser, and Q passes through T's first stage and the driver. jetsam_pufdff_1 is 62% larger
than sg13g2_dfrbp_1, its clock costs 40% more energy (30.2 against 21.5 fJ) and its CLK to Q is
2.6 to 2.8 times as long. Setup of both our cells is much shorter (-10 and 19 to 24 ps against
169 and 150 ps) because D meets the master's transmission gate directly; the kit's cells put an
inverter in front. For the same reason D loads its driver with 6.9 fF while CLK is low, about
four times the kit's. Leakage of jetsam_dff_1 is 34% below sg13g2_dfrbp_1's (334 against 507 pW)
and jetsam_pufdff_1's 1% below (503 pW, 451 pW before the bleeders), because the slave's stacks
are narrow.

Our figures for the kit's cells lie close to the kit's Liberty for delay (5% to 11% lower at
the typical corner), clock energy (within 4%) and leakage (16% and 17% lower). Setup and hold
differ more (169 against 113 ps at the typical corner), which we take to be a different
criterion. Ours asks for at most 10% push-out of CLK to Q, and the kit's Liberty does not state
its criterion.

The combinational slices against their kit counterparts, at the typical corner
(``doc/comparison_table.rst``):

.. list-table::
   :header-rows: 1

   * - slice
     - area (um2), ours / kit
     - delay rise / fall (ps), ours / kit (our runs)
     - energy rise + fall (fJ), ours / kit
     - leakage (pW), ours / kit
   * - jetsam_scanmux_1 / sg13g2_mux2_1
     - 14.52 / 18.14
     - SI 213 / 205 against 173 / 194, LOAD 257 / 241 against 218 / 237
     - SI 12.4 / 16.8, LOAD 17.8 / 27.9
     - 114 / 186
   * - jetsam_prbsfb_1 / sg13g2_xor2_1 + sg13g2_mux2_1
     - 29.03 / 32.66
     - A 323 / 316 against 409 / 366, SIN 213 / 205 against 173 / 194
     - A 26.6 / 32.1, SIN 12.4 / 16.8
     - 198 / 318
   * - jetsam_spinedrv_4 / three sg13g2_buf_4
     - 43.55 / 43.55
     - 166 / 144 against 166 / 146 (at 0.0936 pF)
     - 32.8 / 33.7 (CLK)
     - 888 / 893

The load mux is two sites narrower than sg13g2_mux2_1 and slower into 0.0234 pF by about 40 ps
with Y rising and 4 to 11 ps with Y falling:
its output inverter has the flip-flops' driver size (0.64 / 0.84 um against the kit's 0.74 /
1.12 um), chosen for one flip-flop's D (6.4 fF) and a few um of wire, and the clocked inverters
in front of it are narrow. Into that load at the slow corner the slew stays under 90 ps
(*jetsam_scanmux_1*). Its energy is a quarter to a third lower and its leakage two fifths. The
PRBS feedback's A and B are compared with the xor's arc plus the mux's A1 arc, each taken at
0.0234 pF, so the kit pair's figure holds the xor driving 0.0234 pF instead of the mux's input
of about 3 fF and overstates the pair; the 86 ps by which ours is faster from A is not a like
for like figure. SIN and PRBS go through the same mux stage as jetsam_scanmux_1. The spine
driver has the sizes of sg13g2_buf_4 three times over and matches it within 2 ps and 3%.

Run time
--------

Wall time and core-seconds of the characteriser on an 8-core machine with eight workers
(``doc/runs/char_jetsam.json`` and ``doc/runs/char_kit.json``; *Characterisation* splits them by
kind and gives the runs before the faster characteriser). The figures are a measurement, not a
timed test, and the machine's speed varies from run to run by up to a third.

.. list-table::
   :header-rows: 1

   * - corner
     - our five cells, wall (s)
     - jetsam_pufdff_1 / jetsam_dff_1, core-s
     - jetsam_scanmux_1 / jetsam_prbsfb_1 / jetsam_spinedrv_4, core-s
     - five kit cells, wall (s) / core-s
   * - typ_1p20V_25C
     - 132.8
     - 360 / 231
     - 39 / 212 / 55
     - 90.9 / 460
   * - slow_1p08V_125C
     - 126.0
     - 326 / 209
     - 40 / 225 / 61
     - 91.4 / 521
   * - fast_1p32V_m40C
     - 116.7
     - 323 / 185
     - 32 / 202 / 52
     - 76.1 / 489

The plan's budget is 300 core-seconds a corner for a flip-flop and 60 for a combinational cell.
In this run jetsam_pufdff_1 is over at every corner (it was within at every corner in the run of
the two flip-flops alone at commit f6ad5de: 280, 293 and 219), jetsam_spinedrv_4 is 1 over at the
slow corner and jetsam_prbsfb_1 is three to four times over (*Characterisation*, Combinational
cells). The kit cells took 163 to 273 core-seconds a flip-flop and 8 to 45 a combinational cell.

Before the faster characteriser, both flip-flops took 908, 817 and 700 core-seconds at the three
corners on eight workers (the clean-clone ``.ci/run`` of commit 87d212f), and the two kit cells
584 to 678 on six workers. A corner holds 98 delay runs (7 slews, 7 loads, 2 outputs), 7 input runs, 8 leakage
runs and 80 searches (64 for setup and hold, 16 for the pulse widths).
