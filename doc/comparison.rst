Comparison with the kit
=======================

Overview
--------

We compare jetsam_pufdff_1 with the kit's two nearest flip-flops: sg13g2_dfrbp_1, which also has
Q and Q_N, and sg13g2_dfrbpq_1, which has Q only. All three go through the same characteriser
(*Characterisation*) on the netlists that ``signoff extract`` writes, at the same grid points and
corners. The kit's cells are held with RESET_B high. The kit's own Liberty at the same points is
given beside ours as a second reference.

The figures come from two runs on an 8-core machine. ``make lib JOBS=3`` characterised
jetsam_pufdff_1 as now drawn, with its slave redrawn, while the machine also ran the spec check;
its summary is ``doc/runs/char_jetsam.json`` (``make lib-update`` writes the same Liberty and
figures, with its own run times). ``make compare`` characterised
the two kit cells, recorded ``doc/runs/char_kit.json`` and wrote the tables below with
``python3 -m char.compare``.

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

Results
-------

.. include:: comparison_table.rst

At the typical corner jetsam_pufdff_1 is 34% larger than sg13g2_dfrbp_1 (70.76 against 52.62
um2; 39 sites against 29), its clock costs 41% more energy (30.2 against 21.4 fJ) and its CLK to
Q is 2.4 to 2.5 times as long (658 and 582 ps against 259 and 247 ps). The area and the delay are
the price of the symmetric slave. S and T are held by 0.30 um devices so that the equaliser can
overcome them, Q comes from T, which follows S only through I3 and G3 (CLK to Q_N is 395 and
378 ps), and the dummy clock pair, the poly jumpers of the first stages and MB's run to G1d's far
side, which keep the slave fair at slow supply ramps, take seven sites and lengthen CLK to Q by
44 to 55 ps against the drawing before. Setup is much shorter (-10 and 22 ps against 169 and
150 ps) because D meets the master's transmission gate directly. The kit's cells put an inverter
in front. For the same reason D loads its driver with 6.9 fF while CLK is low, about four times
the kit's. Leakage is 11% lower (451 against 508 pW), because the slave's stacks are narrow.

Our figures for the kit's cells lie close to the kit's Liberty for delay (5% to 11% lower at
the typical corner), clock energy (within 4%) and leakage (16% and 17% lower). Setup and hold
differ more (169 against 113 ps at the typical corner), which we take to be a different
criterion. Ours asks for at most 10% push-out of CLK to Q, and the kit's Liberty does not state
its criterion.

Run time
--------

Wall time and core-seconds of the characteriser on an 8-core machine
(``doc/runs/char_jetsam.json``, three workers beside other runs, and ``doc/runs/char_kit.json``,
eight workers). The figures are a measurement, not a timed test.

.. list-table::
   :header-rows: 1

   * - corner
     - jetsam_pufdff_1, wall (s)
     - jetsam_pufdff_1, core-seconds
     - both kit cells, wall (s)
     - both kit cells, core-seconds
   * - typ_1p20V_25C
     - 184.3
     - 422
     - 107.1
     - 764
   * - slow_1p08V_125C
     - 197.7
     - 531
     - 110.1
     - 809
   * - fast_1p32V_m40C
     - 145.5
     - 390
     - 95.0
     - 686

jetsam_pufdff_1 took 146 to 198 s a corner on three workers and 390 to 531 core-seconds (on the
drawing before, 65 to 84 s and 585 to 622 core-seconds on eight workers in a clean-clone
``.ci/run``), over the minute a corner that the budget allows (about 7 minutes of an 8-core machine for six cells at three corners). A corner holds 98
delay runs (7 slews, 7 loads, 2 outputs), 7 energy and capacitance runs, 8 leakage runs and 80
searches (64 for setup and hold, 16 for the pulse widths), each search a bisection over several
transient runs in one ngspice process.
