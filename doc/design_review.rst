Design review findings
======================

The design review of *jetsam-slice architecture* found the cases of the first table before any
design work, a second set of cases was raised against the same document later, a third review
read it again with the figures of the built flip-flop and block before the macro, and a fourth
looked at the slave's change for slow supply ramps. This page
keeps every finding with what the project did about it and the test or sign-off run that covers
it. Where the covering part is not built yet, the entry names that part, and the open item stands
in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - Macro Liberty from 4 x 4 constraint searches would take about 50 minutes of an 8-core
       machine, and its constraints would go unchecked because the sign-off command does not
       re-simulate a cell with no Liberty function.
     - The macro's timing view comes from OpenSTA's write_timing_model over the slices'
       Liberty, with one-point ngspice checks of each arc.
     - Not built yet: the macro timing model and its checks (pending row
       ``release1:liberty:macro``).
   * - 2
     - serious
     - The CI total came to 72 to 114 minutes against 60.
     - The budget is counted from runs, and every fault is aimed at a light row.
     - The whole ``signoff run signoff/jetsam.toml`` of the two first cells, layout checks
       only, took 18.8 s on an 8-core machine, and ``.ci/run`` on a clean clone 119 s.
       Characterising jetsam_pufdff_1 took 82.1 s, 83.8 s and 65.3 s of wall time (586, 617
       and 481 core-seconds) at the typical, slow and fast corners on 8 cores, and on the
       drawing with its Metal2 off the rail bands 78.7 s, 86.0 s and 83.1 s (585, 622 and 605
       core-seconds) in the clean-clone ``.ci/run`` (``doc/runs/char_jetsam.json``, see
       *Comparison with the kit*). The slice rows (800 runs
       of ``benches/puf_slice.sp`` and three of ``benches/puf_offset.sp``) took 217 s and 1,132
       core-seconds in ``signoff run --only spec``, within the 5 minutes planned (*PUF study of
       jetsam_pufdff_1*). With the first routed block, ``make block`` took 1 min 46 s, the whole
       ``signoff run`` 6 min 7 s and ``.ci/run`` on a clean clone 941 s on 8 cores
       (*jetsam_block*). The budget is now kept in core-seconds (third review, finding 23): with
       the platform's grid in the block and the slow-ramp row, ``.ci/run`` on a clean clone took
       1214 s and 5150 core-seconds on 8 cores, ``make block`` 2 min 9 s. With the four
       slow-ramp rows, whose runs now stop at the power-up read, it took 872 s and 3,842
       core-seconds on 8 cores (main at 90449c2). The macro's parts are measured as they are
       built.
   * - 3
     - serious
     - With every input low, CLK and PUF_B low equalise the slave, so the logic check sees Q
       between the rails and fails.
     - ``legal = "PUF_B"`` on the cell and the macro; Liberty describes flip-flop mode only.
     - ``legal = "PUF_B"`` on jetsam_pufdff_1 in ``signoff/jetsam.toml``; the logic, liberty
       and arcs checks of ``signoff run`` pass for it at all three corners, with PUF_B held
       high. ``tests/test_char.py`` checks that no Liberty file has an arc on PUF_B. The macro's
       entry comes with the macro (``release1:cell:jetsam_prbs32``).
   * - 4
     - serious
     - An equaliser as narrow as the latch devices never equalises, and every PUF row still
       passes because the response repeats the stored value.
     - E is sized by an agreement bench on the CDL (write ones, pulse, read; write zeros, pulse,
       read) before drawing. The study also showed that the output chain kept about 1 mV of the
       stored value, which no width of E removes; the first output stages are now held low by
       EQ, and the slave latch is drawn at 0.30 um. E is 0.96 um and agrees in 50 of 50 samples
       at 1.08 V, 1.20 V, 1.32 V and 125 C (``study/equaliser``, CDL without parasitics).
     - ``study/equaliser`` for the sizing. On the extracted cell, ``benches/puf_slice.sp``
       writes ones, pulses, reads, writes zeros, pulses and reads, and the rows
       ``puf_slice_agree`` (0.98 at 1.08 V, 1.00 at 1.20 and 1.32 V) and
       ``puf_slice_agree_hot`` (1.00) pass in ``signoff run``. The fault
       ``equaliser_narrowed`` (``tests/faults/equaliser_narrowed.patch``, E at 0.30 um in the
       generator and the CDL) must fail ``puf_slice_agree`` in the faults check (*PUF study of
       jetsam_pufdff_1*).
   * - 5
     - serious
     - The macro has no supply in the block: Metal1 followpins stop short of it.
     - Metal4 straps over the outer tap columns and an own PDN script with a macro grid.
     - ``block/pdn.tcl`` builds the platform's grid (Metal1 followpins, TopMetal1 and TopMetal2
       stripes with via stacks onto the rails), and the routed check of ``signoff run`` passes
       DRC and LVS of jetsam_block with the VDD TopMetal1 stripe over 7 of its 8 flip-flops
       (see third review, finding 22). The macro's straps and its macro grid are not built yet
       (``release1:cell:jetsam_prbs32``, ``release1:block:jetsam_block``).
   * - 6
     - serious
     - Three Metal3 spines in the channel short the LOAD stubs of one column to CLK or PUF_B.
     - Four spines, LOAD_A, CLK, PUF_B, LOAD_B. The channel is two tap cells wide; with
       jetsam_tapcap at 0.96 um that is the planned 1.92 um.
     - Not built yet: the macro tiler (``release1:cell:jetsam_prbs32``).
   * - 7
     - serious
     - With G3 removed the slice answers the same value in every sample, which the command
       refuses as a row with no mismatch, so the fault is not caught.
     - Every bench prints settle_ns beside its counts; the design-level G3 fault is aimed at
       ``puf_slice_offset``.
     - ``benches/puf_slice.sp`` prints settle_ns in every run. ``benches/puf_offset.sp`` gives
       0.78 to 1.31 mV at the three corners on the present drawing, with the bleeders (0.49 to
       0.62 mV with the slave redrawn, 0.44
       to 0.47 mV with the Metal2 off the rails, 0.58 to 0.68 mV before that, 0.22 to 0.26 mV on
       the first), and the faults ``g3_removed_design`` (must fail ``puf_slice_offset``; 8.09 mV
       on the CDL, 4.97 to 6.83 mV extracted on the slave redraw) and
       ``g3_removed_layout`` (must fail lvs of jetsam_pufdff_1) are planted by the faults check
       of ``signoff run``. ``benches/dff_slice.sp`` prints settle_ns in every run too, so the
       baseline's row ``dff_slice_powerup`` is measured however far jetsam_dff_1 leans: 0.14 on
       its first drawing (``signoff run``; *PUF study of jetsam_pufdff_1*, Conventional
       baseline).
   * - 8
     - serious
     - A metastable sample still between the rails at read time would be counted as 0 or 1.
     - Benches print settle_ns; rows ``puf_slice_settle`` and ``puf_macro_settle``; the readout
       waits 5 ns.
     - ``benches/puf_slice.sp`` prints settle_ns and does not print a response whose
       evaluation has not settled at the read; ``tests/test_bench_puf.py`` tests both on a
       stand-in cell. The rows ``puf_slice_settle`` (2.40 ns worst on the present drawing, with the
       bleeders; 2.27 ns with the slave redrawn, 1.98 ns with the Metal2 off the rails, 2.29 ns
       before that, 2.49 ns on the first) and ``puf_slice_settle_hot`` (1.24 ns, against 1.17,
       1.23, 1.02 and 1.40 ns) pass in
       ``signoff run``; the macro's rows come with the macro.
   * - 9
     - moderate
     - With 40 macro samples about five fair bit positions fall outside 0.40 to 0.60 by chance.
     - Every position outside the band is listed with a binomial mark at 0.05/32, and positions
       are pooled by layout class.
     - Not built yet: the PUF study (``release1:study:bit_aliasing``).
   * - 10
     - moderate
     - 33 transistors at the kit's density need 28 sites, over a 12.96 um target.
     - The target is the kit's sg13g2_dfrbp_1 (13.92 um, 52.62 um2).
     - The stretch row ``pufdff_area``. jetsam_pufdff_1 has 45 transistors (two output stages,
       two pull-downs, the dummy clock pair of the slave's redraw and the two bleeders) in 47
       sites, 22.56 um and 85.28 um2 inside its boundary, so it misses the target by 18 sites;
       the redraw added seven, about 3.5 for the dummy clock pair and 3 for the first stages'
       poly jumpers, and the bleeders eight. The row itself is judged on the bounding box with
       the NWell overhang (101.15 um2). The stretch row gates nothing,
       and the unmet target stands as ``release1:area:jetsam_pufdff_1`` in
       ``signoff/pending``.
   * - 11
     - moderate
     - A 32-bit word printed as one number loses its low bits to ngspice's six digits.
     - Each response bit is its own printed figure; the study rebuilds the words and tests
       0xAAAAAAAA.
     - Not built yet: the macro bench and the study (``release1:study:uniqueness``).
   * - 12
     - moderate
     - A block clock running during the VDD ramp can copy the biased masters into the slaves
       before the power-up read.
     - The macro clock is ANDed with an enable flop cleared by the asynchronous reset.
     - In jetsam_block the 8-bit register's clock goes through the kit's clock gate and an AND
       with a flop that the reset clears and the first falling edge after it sets. The block's
       testbench checks that no register edge comes between reset and the first readout, with
       the clock low and high at power-on, at RTL and on the flow's netlist (*jetsam_block*).
       The macro's clock comes with the macro.
   * - 13
     - moderate
     - PRBS seed 0x00000080 has bits 0 to 6 all zero, so the feedback stays 0 and a moved tap
       goes unseen.
     - Seed condition is bits 0 to 6 not all zero; the prbs bench prints the period, which
       must be 127; a seed-0x80 case is kept and must fail.
     - Not built yet: the prbs bench (``jetsam:spec:prbs_period``).
   * - 14
     - moderate
     - The flow's tapcell step only cuts rows on ihp-sg13g2, so no jetsam_tapcap lands in the
       block.
     - An own tapcell script in block/ and a test that counts the taps.
     - ``block/tapcell.tcl`` places jetsam_tapcap at both ends of every row and as taps;
       ``block/check_taps.py`` (tests in ``tests/test_check_taps.py``) runs on the final DEF in
       ``make block`` and finds 66 jetsam_tapcap, 36 at row ends; the routed check of ``signoff
       run`` passes DRC with LU.a and LU.b.
   * - 15
     - moderate
     - The kit's dw and dl mismatch offsets are fixed, not scaled by 1/sqrt(W L).
     - Corrected in *jetsam-slice architecture*, section PUF study.
     - ``study/mismatch.py`` reads the kit's model files at run time and reports dw and dl as
       fixed, delvto and factuo as scaled (*PUF study of jetsam_pufdff_1*).

Second review
-------------

These cases were raised by reading *jetsam-slice architecture*; each was checked with the
shortest simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - #
     - case
     - result and fix
     - covered by
   * - 1
     - Hold of the macro's timing model is never compared with a second simulation, so a
       model that says -0.1 ns where the circuit needs +0.1 ns would let the block capture new
       PD data on the same edge.
     - Not built yet. The macro's one-point checks are to include runs just inside and just
       outside the modelled hold of SIN, PD, LOAD and PRBS at each corner, with PD taken at
       the bit whose clock arrives last.
     - Pending row ``release1:liberty:macro``, whose reason now states the hold checks.
   * - 2
     - Q drives a load in the macro while Q_N is open; with S, T, Q and Q_N at mid-rail during
       equalisation, the two output inverters kick S and T differently at release and bias
       every die the same way.
     - Held. With one output inverter on each node and 5 fF on one output, the schematic's
       systematic offset was +2.15 mV and -2.38 mV, over the 2.0 mV limit. Each node now drives
       an equal first stage and then the output driver, and both first stages are held low
       while EQ is high; the offset is -0.27 mV with Q loaded, Q_N loaded or both open, after
       ones and after zeros (``study/equaliser/results/offset.txt``). A single stage with the
       same pull-downs gives +9.1 mV and -7.9 mV, so both stages stay.
     - ``benches/puf_slice.sp`` loads Q and leaves Q_N open; ``load_on_qn=1`` gives the
       reverse. On the extracted cell the PUF-mode share is 0.53 either way and the offset row
       passes, but the power-up share moves from 0.575 to 0.62 at 1.20 V (*PUF study of
       jetsam_pufdff_1*, Output load), and the row ``puf_slice_powerup_hot`` is pending.
   * - 3
     - Agreement is gated only at nominal, so a marginal E could repeat the stored value at
       1.08 V.
     - Held for the first equaliser: 1.00 um agreed in 43 of 50 samples at 1.08 V. With the weaker
       latch and the pull-downs, E at 0.96 um agrees in 50 of 50 at 1.08 V, 1.20 V, 1.32 V and
       125 C on the schematic (``study/equaliser/results/agree_25C.txt`` and
       ``agree_125C.txt``).
     - The locked rows ``puf_slice_agree`` (1.08, 1.20 and 1.32 V, 25 C),
       ``puf_slice_agree_hot`` (1.20 V, 125 C), ``puf_macro_agree`` and ``puf_macro_agree_hot``,
       each at least 0.95. The slice rows pass in ``signoff run`` (0.98 at 1.08 V); the macro
       rows stand in ``signoff/pending`` until the macro exists.
   * - 4
     - The offset row has only a maximum, so a large negative offset passes.
     - offset_mv is the magnitude of the flip offset. With a source 2.2 mV to either side of
       the CDL's own flip point the bench reads 2.13 mV, which fails the row, and at 1.8 mV it
       reads 1.75 mV.
     - ``tests/test_bench_puf.py``, ``test_offset_either_side_of_limit``.

Third review
------------

These findings were raised before the macro, from the figures of the built flip-flop and block.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 20
     - serious
     - CLK and PUF_B of jetsam_pufdff_1 sit at the end away from the spine channel, so stubs on
       Metal3 from the Metal3 spines would short to the other spines (96 shorts in the macro,
       plus the row-0 LOAD join), and the top-row chain jumper cannot cross a flip-flop on
       Metal2.
     - Every crossing runs on Metal4 with via stacks: the CLK, PUF_B and LOAD stubs, the row-0
       LOAD join and the top-row chain crossing. The CLK and PUF_B stubs cross the slave on its
       axis, and their coupling is counted in the per-net balance of finding 21.
     - The slices' pins are placed for it. Every pin of jetsam_scanmux_1 takes a Via1 whose Metal2
       pad clears the cell's own Metal2, the cell has no Metal3, and SI and Y lie right of all
       its Metal2
       (``tests/test_mux_pins.py``). jetsam_spinedrv_4's three outputs are Via1 landings at the x
       of their spines in a four-site window, with its one Metal2 run clear of the spines'
       columns (``tests/test_spinedrv_drawing.py``). Not built yet: the macro tiler, whose
       layout checks (drc, abutment, lvs, pex, lef) are to run on jetsam_prbs32
       (``release1:cell:jetsam_prbs32``).
   * - 21
     - serious
     - The total capacitance on S against T does not predict the bias. A wire that moves
       0.05 fF on S from a net that stays low to one that rises with VDD, with the mirror move on
       T, leaves the total unchanged and shifts the offset by about -5.4 mV.
     - The balance is read per coupled net, each net classed by how it moves, and turned into an
       offset estimate with the slice's measured sensitivities; every instance over 1 mV is
       listed.
     - ``study/balance.py`` reads the balance by net on the extracted slice (``tests/test_balance.py``),
       and ``study/powerup`` measures the sensitivities (*PUF study of jetsam_pufdff_1*). The
       per-instance estimates come with the macro and the twin register, which are not built yet
       (``release1:study:capacitance_balance``, ``release1:study:routing_mismatch``).
   * - 22
     - serious
     - With the platform's stripes back, the via stacks on the rails short the Metal2 that
       jetsam_pufdff_1 drew over them, and a stack's Metal2 pad needs 0.24 um (M2.e) to the
       cell's own Metal2, so the band kept free must be 0.46 um.
     - Every slice keeps its Metal2 at least 0.46 um from its top and bottom edges, so row cells
       sit under the platform's stripes.
     - jetsam_pufdff_1 is redrawn with four Metal2 tracks inside the bands (*jetsam_pufdff_1*,
       Layout). The generator's test ``test_slice_bands`` (``make test``) fails on any Metal2 of
       any drawn slice inside a band, and checks its own band test 1 nm inside and exactly at
       the clearance. ``block/pdn.tcl`` builds the platform's grid; in ``make test`` the VDD
       TopMetal1 stripe crosses 7 of the 8 flip-flops of jetsam_block, four via stacks land on
       their rails (``block/grid_crossings.py``), and the routed check of ``signoff run`` passes
       DRC and LVS (*jetsam_block*). The macro grid comes with the macro
       (``release1:block:jetsam_block``).
   * - 23
     - serious
     - With the as-built figures the full first release comes to 52 to 69 minutes of an 8-core
       machine, and the slow-ramp and baseline rows were missing from the budget.
     - The budget is kept in core-seconds, with every locked row, and every change reports the
       core-seconds of its CI.
     - ``.ci/run`` prints its core-seconds on its last line. The slow-ramp row runs at about 2
       core-seconds a sample with the bench's time step left to the error control (*PUF study of
       jetsam_pufdff_1*). The characteriser keeps one ngspice session a worker, starts each
       search from its neighbours' values, measures a setup or hold table's push-out against one
       reference capture a clock slew and lets its longest steps follow the circuit; its
       summary splits the core-seconds by kind (*Characterisation*, Where the core-seconds go).
       Over the runs of the change jetsam_dff_1 took 120 to 220 core-seconds a corner and
       jetsam_pufdff_1 212 to 326 (219 to 293 in the committed run, with the shared reference),
       so jetsam_pufdff_1 meets 300 in some runs and not in others on this machine, whose speed
       varies from run to run. Of the combinational slices (one run a change and slew, an
       instance a load), jetsam_scanmux_1 takes 32 to 40 core-seconds a corner and
       jetsam_spinedrv_4 52 to 61, while jetsam_prbsfb_1, with 32 measured input changes
       through two stages, takes 202 to 225 against its 60 (*Characterisation*, Combinational
       cells). Not built yet: the macro, whose cost per simulated ns is to be measured before
       its rows enter CI (``release1:cell:jetsam_prbs32``).

Fourth review
-------------

These findings were raised on the change to the slave that removes the slow-ramp lean, with the
power-up study and the slice bench.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 24
     - serious
     - The slice bench gave its stop time through ``$&tstop``, which ngspice writes with six
       digits, so a 10 ms ramp stopped at the end of the ramp, 20 ns before the power-up read.
       Every read failed, and the bench still printed pufmode = 1 and agree = 0, the values its
       vectors started with.
     - The stop time and the longest step stand on a ``.tran`` card as parameter expressions.
       Every response and flag starts at 0 and is set only by a read that the run reached, and a
       run that ends before a read prints nothing for it and stops with an error.
     - ``tests/test_bench_puf.py`` runs ``benches/puf_slice.sp`` on a stand-in cell at 10 ms and
       100 us, where the read must be reached (``test_slice_long_ramp_reaches_its_read``), and
       with the stop 10 ps before and after each read, where the figure must be missing and the
       run fail, or be printed (``test_slice_read_either_side_of_stop``). In ``signoff run
       --only spec`` every one of the 200 samples of ``puf_slice_powerup_10ms`` gave a response (*PUF study
       of jetsam_pufdff_1*). The power-up study's driver wrote its read time with six digits too
       and now writes twelve (``tests/test_powerup.py``, ``test_deck_read_time_after_ten_ms``).
   * - 25
     - none
     - The new rows looked like a change to a locked file that the project cannot make, so that
       they could never be pending.
     - No change. The locked list of open items is amended together with the locked limits, so
       the rows arrive with their pending rows.
     - The project copied the lock in and took its three new pending rows. The row
       ``puf_slice_powerup_slow_dhigh`` passed on the drawing before and its pending row went;
       the 100 us and 10 ms rows pass on the redrawn slave (0.51 and 0.51) and their pending rows
       are gone.
   * - 26
     - moderate
     - The dummy clock pair fixes the lean only while its nets are light. With the real clocks'
       wiring on DCLKB and DCLKI the 1 us, 125 C case moved to about +3 mV with D low and
       +3.7 mV with D rising, and no row ran with D rising.
     - The dummy inverters sit next to G3 and G1d. The lock gains
       ``puf_slice_powerup_slow_dhigh`` (1 us, 125 C, D rising with the supply).
     - The bench takes ``d_high`` (``test_slice_d_follows_the_supply``,
       ``test_slice_d_high_it_cannot_take_fails``). The slave's redraw puts the dummy pair at the
       right end, 0.51 um from G1d's far side, with DCLKB and DCLKI on the mirror images of the
       clock runs to G1 and G4, and 0.30 um devices. On it ``study/powerup`` gives trim offsets
       within 1.3 mV from 10 ns to 10 ms at 25 and 125 C with D low and ramping
       (``offset_ramps_redraw.txt``, ``offset_ramps_redraw_dhigh.txt``; at 1 us and 125 C -1.27 mV
       with D low and -0.51 mV with D rising), and in ``signoff run --only spec`` the row
       ``puf_slice_powerup_slow_dhigh`` gives 0.53 and the other three slow-ramp rows 0.51 to
       0.515 (*jetsam_pufdff_1*, Power-up).
   * - 27
     - moderate
     - The budget costed the slow rows from the study driver, which stops at the power-up read,
       while the bench ran all three evaluations at about 3 s a run.
     - A run whose ramp is over 10 ns stops at the power-up read, and PUF mode is judged at the
       10 ns ramp.
     - ``benches/puf_slice.sp`` stops 0.45 ns after the power-up read for ramps over 10 ns
       (``test_slice_slow_ramp_reads_power_up_only``, and 10 ns against 10.01 ns in
       ``test_slice_power_up_only_just_past_ten_ns``). The four slow-ramp rows took 400
       core-seconds in ``signoff run --only spec`` and 349 in the clean-clone ``.ci/run`` of main
       at 90449c2, against 1,200 in the budget (*PUF study of jetsam_pufdff_1*).

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 33 33

   * - #
     - case
     - result and fix
     - covered by
   * - 1
     - A Monte Carlo run on the extracted cell, outside the project, found the power-up share
       of ones at 0.67 (100 samples, 1.20 V) while PUF mode was fair, and suspected the
       coupling of S to CLKB and CLKI against that of T to the rails during the supply ramp.
     - Held, by another path. The project's bench gave 0.575 at 25 C and 0.61 at 125 C. Moving
       the clock couplings of S and T onto the rails changed nothing; n1T's run to the Q driver
       beside CLKB (1.01 fF) and S's coupling to MB, which made the power-up value follow D
       (0.79 with D high), were the paths. CLKB was moved off n1T's run over the master, the
       gate columns of G1 and G1d were filled with Metal1, and CLKB reached 0.36 um down G1's
       column to match T's upper crossover. The shares were then 0.505 to 0.51 at 25 C, 0.53 at
       125 C and 0.535 with D high; with the Metal2 off the rail bands 0.525 to 0.53, 0.535 and
       0.595. On the slave redraw the power-up share is 0.515 at 25 C and
       0.51 at 125 C, and the trim offsets with D low and D ramping at 10 ns are -0.14 and
       -0.09 mV (*jetsam_pufdff_1*, Power-up).
     - Rows ``puf_slice_powerup`` and ``puf_slice_powerup_hot`` in ``signoff run``;
       ``study/powerup`` for the trim offsets, the 1 us ramp and D high.
   * - 2
     - Found with case 1: the same cell with a 1 us supply ramp instead of the bench's 10 ns.
     - Held by the slave's redraw. On the drawing before it, the locked row
       ``puf_slice_powerup_slow`` (1 us, 125 C) gave 0.41, and slower ramps leaned much further
       with D low: the trim offset at 125 C was -19 mV at 10 us and about -30 mV from 100 us to
       10 ms, and 10 of 200 samples powered up to 1 at 100 us. The leakage of G1 (S to MB, which
       follows VDD while D is low) against G1d (T to VSS), and the clock levels that G1 and G4
       see below 0.25 V against the rails on G3 and G1d, set S and T before the latch has gain.
       The redraw puts G1d's far side on MB and G3's and G1d's gates on a dummy clock pair, in a
       new slave floorplan, and its trim offsets lie within 1.3 mV from 10 ns to 10 ms at 25 and
       125 C with either D.
     - The rows ``puf_slice_powerup_slow``, ``puf_slice_powerup_slow_dhigh``,
       ``puf_slice_powerup_100us_hot`` and ``puf_slice_powerup_10ms`` in ``signoff run --only
       spec`` on the redrawn slave (0.515, 0.53, 0.51, 0.51); ``study/powerup`` (The slave
       redraw, with the study driver's shares beside the rows').
   * - 3
     - 1.08 V, -40 C, slow devices: E alone left the stored value (agreement 0.30).
     - Bleeders, 0.15 / 2.00 um, S and T to VSS on EQ: 0.92, four slaves unresolved at the read.
     - Row ``puf_slice_agree_cold``, pending.
   * - 4
     - PUF_B and CLK from real drivers, 100 us, fast devices: 0.96.
     - Held: an and gate held low leaves CLK near half VDD early in the ramp, so G4's PMOS
       conducts less than G3's. Not mended.
     - Rows ``puf_spine_powerup_100us`` and ``puf_spine_powerup_short``, pending.
