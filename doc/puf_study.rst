PUF study of jetsam_pufdff_1
============================

Overview
--------

jetsam_pufdff_1 gives its PUF bit twice: at power-up, when the slave resolves from both nodes
near 0 V as VDD ramps, and in PUF mode, when E releases S and T from the equalised level. This
page collects what we know about that bit from the extracted cell, one slice at a time. The
figures come from three benches that the sign-off command runs on the netlists that
``signoff extract`` writes, and from two small readers of the kit's models and of the extracted
netlist. The macro figures of the study (bit-aliasing, uniqueness and reliability) come with the
macro.

The figures below are of the slave redraw, the drawing before the bleeders BT and BS were added;
where an older drawing is meant, the text says so. The bleeders' drawing, whose figures are in
*jetsam_pufdff_1* (Power-up and Results), is the cell as it stands, and ``signoff run`` gives its
rows.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - prints, for one run
     - how
   * - ``benches/puf_slice.sp``
     - powerup, pufmode, agree, settle_ns
     - One mismatch sample. VDD ramps from 0 to VDD in ``ramp`` (10 ns unless a row sets it)
       with CLK low and PUF_B following VDD. D stays low, or rises with the supply where a row
       sets ``d_high=1``. Q is read 20 ns after the ramp. Then ones are written, PUF_B is
       pulsed low for 2 ns with CLK low and Q is read 5 ns after release (pufmode); the same
       after zeros gives the second response, and agree is 1 where both responses are equal.
       Every event after the power-up read moves with the end of the ramp. A run whose ramp is
       over 10 ns stops 0.45 ns after the power-up read and prints powerup and settle_ns only.
   * - ``benches/puf_spine.sp``
     - powerup
     - puf_slice's power-up case as jetsam_block drives its register: D low, PUF_B from the
       PUF_B buffer of jetsam_spinedrv_4, whose input follows VDD, and CLK from an
       sg13g2_and2_1 with both inputs low. The and gate carries the flip-flop under test and
       the register's other fifteen CLK pins as cells (one jetsam_pufdff_1 instance of m=7 and
       one jetsam_dff_1 of m=8), whose PUF_B pins and 10.6 fF of routed wire load the buffer;
       Q carries 8.2 fF. Q is read 20 ns after the ramp, with a breakpoint every 0.5 ns from
       the end of the ramp to the read. ``tests/test_bench_spine.py`` runs it on the stand-ins
       and must see the read either side of 0.9 VDD, a run that stops 10 ps before the read
       fail, a bad ramp or a missing cell or node fail, the extracted buffer bring PUF_B to VDD
       by the read, and a 10 ms ramp keep 40 or more time points from its end to the read (4
       without the breakpoint source); seed 1 at the fast corner and 100 us must give the same
       bit with a step limit 20 times finer. On the extracted cells at 1 us, CLK must rise
       above 50 mV during the ramp through the and gate and stay at VSS on an ideal source, and
       fifteen separate instances must give the same CLK and slave as the two grouped ones.
   * - ``benches/puf_offset.sp``
     - offset_mv, gm_us, gm_ratio, level_mv
     - No mismatch. A trim current out of T and into S is doubled and then bisected until the
       response flips, and is turned into an input offset with the slave's transconductance,
       measured in the same deck on a second instance in hold with S and T forced to the
       equalised level.

Q carries 3.5 fF in puf_slice (2.9 fF for the next bit's SI input, taken from the data input of
the kit's sg13g2_mux2_1 until our load mux is drawn, and 0.6 fF of wire), and Q_N is open.
``load_on_qn=1`` moves the load to Q_N. The settle time runs from release (or from VDD at 90%
for power-up) to the last rise of abs(v(S) - v(T)) through 0.9 VDD before the read, interpolated
between time points. An evaluation still below 0.9 VDD at the read prints the whole window as
its settle time (5 ns, or 20 ns plus a tenth of the ramp at power-up), which fails the 3 ns row,
and its response is not printed at all, so the sign-off command reports that row as not measured
rather than counting a 0 or a 1. ``tests/test_bench_puf.py`` runs the deck on a stand-in cell
whose S and T part at set times: the settle time is the longest of the three in each position,
2.95 ns and 3.05 ns read back either side of the limit, and an unsettled evaluation is not read.
With a 20 ns ramp, a stand-in that reaches 0.9 VDD 10 ps before or after a moved read must be
read as settled or not, one that does so 50 ps before or after VDD reaches 90% must give no
settle time or 0.05 ns, and a ramp of zero, a negative one or a garbled one must stop the run.

PUF mode is judged at the 10 ns ramp, where the supply has settled before the first write, so a
slow-ramp run only needs its power-up response. The stop time and the longest step stand on a
``.tran`` card as parameter expressions, because ngspice writes a vector given through ``$&`` with
six digits: a 10 ms ramp would then stop at 10 ms exactly, 20 ns before its read. Every response and
settled flag of the ``.control`` block starts at 0 and is set only by a read that the run reached,
and a run that ends before one of its reads prints nothing for that read and stops with an error,
which voids the sample. The tests run the stand-in with a 10 ms and a 100 us ramp and must see the
read reached, and with the stop time moved 10 ps to either side of each read, which must leave that
figure out and fail, or print it. A ramp of 10.01 ns must give the power-up read only, and one
of 10 ns all three. With ``d_high=1``, D must sit at half of VDD halfway up the ramp
and at VDD at the power-up read, and a ``d_high`` other than 0 or 1 must stop the run.

Up to a 10 ns ramp the time step is at most 50 ps throughout. With a 1 us ramp that would be 21,000
steps and 18 core-seconds a sample, so for ramps above 10 ns the step is left to ngspice's
truncation-error control, with at most a 200th of the ramp. Its default charge tolerance of 1e-14 C
is more than the storage nodes hold (about 4 fC), which lets the steps across the writes and the
releases grow to that maximum, so the deck brings it down to 1e-19 C for these ramps. Before the
slow runs stopped at the power-up read, on seeds 1 to 200 at 1 us, 1.2 V and 125 C, on the drawing
before its Metal2 was moved off the rail bands, the bench gave the same power-up, PUF-mode and
agreement figures as a copy with 50 ps steps throughout, and settle times within 0.024 ns (seed 60,
0.998 ns against 1.021 ns), at 1.6 instead of 18.5 core-seconds a sample. With the default tolerance
and the same maximum step, on seeds 1 to 40, PUF-mode settle times moved by up to 0.42 ns and one
sample's PUF-mode response flipped. ``tests/test_bench_puf.py`` repeats the comparison of the
power-up response and settle time for seed 25.

The offset conversion rests on the Norton form of an input offset. A current I out of T and
into S acts on the slave as an offset of 2 I / gm at the input of I3, where gm is the
transconductance of one inverter with its pass device at the equalised level. The search runs
from 0.25 mV, doubles up to 64 mV and then bisects to 5 uV. A search that finds no flip prints
more than 64 mV.

Results
-------

The run is the spec check of ``signoff run signoff/jetsam.toml --only spec`` on the slave redraw,
whose slave carries G1d's far side on MB and G3 and G1d on a dummy clock pair, typical process,
seeds 1 to 200 (50 for the agreement rows). The drawing before it, with its Metal2 off the rail
bands, gave 0.525, 0.525 and 0.53 for the power-up share, 0.535 at 125 C, 0.41 at 1 us and 125 C,
0.56 with D rising, 0.05 at 100 us and 125 C and 0.09 at 10 ms and 25 C, 0.54, 0.53 and 0.53 in
PUF mode, a longest settle time of 1.98 ns and offsets of 0.44 to 0.47 mV. The sections below
that say so were run on earlier drawings.

.. list-table::
   :header-rows: 1

   * - row
     - conditions
     - value
     - limit
     - status
   * - puf_slice_powerup
     - 1.08, 1.20, 1.32 V, 25 C
     - 0.515, 0.515, 0.515
     - 0.40 to 0.60
     - met
   * - puf_slice_powerup_hot
     - 1.20 V, 125 C
     - 0.51
     - 0.40 to 0.60
     - met
   * - puf_slice_powerup_slow
     - 1.20 V, 125 C, 1 us supply ramp
     - 0.515
     - 0.40 to 0.60
     - met
   * - puf_slice_powerup_slow_dhigh
     - 1.20 V, 125 C, 1 us supply ramp, D rising with the supply
     - 0.53
     - 0.40 to 0.60
     - met
   * - puf_slice_powerup_100us_hot
     - 1.20 V, 125 C, 100 us supply ramp
     - 0.51
     - 0.40 to 0.60
     - met
   * - puf_slice_powerup_10ms
     - 1.20 V, 25 C, 10 ms supply ramp
     - 0.51
     - 0.40 to 0.60
     - met
   * - puf_slice_pufmode
     - 1.08, 1.20, 1.32 V, 25 C
     - 0.54, 0.54, 0.54
     - 0.40 to 0.60
     - met
   * - puf_slice_pufmode_hot
     - 1.20 V, 125 C
     - 0.54
     - 0.40 to 0.60
     - met
   * - puf_slice_agree
     - 1.08, 1.20, 1.32 V, 25 C
     - 0.98 at 1.08 V, 1.00 at 1.20 and 1.32 V
     - at least 0.95
     - met
   * - puf_slice_agree_hot
     - 1.20 V, 125 C
     - 1.00
     - at least 0.95
     - met
   * - puf_slice_settle
     - 1.08, 1.20, 1.32 V, 25 C
     - 2.27 ns (1.08 V, seed 23)
     - at most 3.0 ns
     - met
   * - puf_slice_settle_hot
     - 1.20 V, 125 C
     - 1.17 ns (seed 133)
     - at most 3.0 ns
     - met
   * - puf_slice_offset
     - typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C
     - 0.49 to 0.62 mV, the largest at fast_1p32V_m40C (0.615 mV)
     - at most 2.0 mV
     - met

On the drawing before, the power-up response leaned to Q = 0 with D low as the ramp got slower,
to 0.05 at 100 us and 125 C and 0.09 at 10 ms and 25 C, because of the leakage around S and T
before the latch has gain. The slave redraw gives each storage node the same leakage network
(G1d's far side on MB, G3 and G1d on a dummy clock pair), and the four slow-ramp rows give 0.51
to 0.53. The cell note, *jetsam_pufdff_1*, section Power-up, and ``study/powerup`` give the runs.
Every one of the 800 slow-ramp samples gave a response, and none printed an error.

These rows hold CLK at VSS with an ideal source. In jetsam_block the register's CLK comes from an
sg13g2_and2_1 held low, which cannot hold CLK at VSS while VDD is low, and ``benches/puf_spine.sp``
runs that case with PUF_B from jetsam_spinedrv_4 (``signoff sim`` at commit 05e8a72, 200 samples,
``study/powerup/results/spine_and2_shares.txt``). The power-up share is 0.625, 0.665 and 0.64 at
a 10 ns ramp, 0.69, 0.84 and 0.715 at 1 us and 0.82, 0.56 and 0.985 at 100 us at the typical, slow
and fast corners. Eight of the nine miss the band, and ``puf_spine_powerup_100us`` and
``puf_spine_powerup_short`` are pending. The cell note, *jetsam_pufdff_1*, section Power-up, gives
the cause.

.. list-table::
   :header-rows: 1

   * - condition
     - row, ones of 200
     - study driver, ones of 200 (95% interval)
   * - 1 us, 125 C, D low
     - 103 (0.515)
     - 103 (0.446 to 0.583)
   * - 1 us, 125 C, D rising
     - 106 (0.53)
     - 106 (0.461 to 0.598)
   * - 100 us, 125 C, D low
     - 102 (0.51)
     - 102 (0.441 to 0.578)
   * - 10 ms, 25 C, D low
     - 102 (0.51)
     - 102 (0.441 to 0.578)

The study driver (``study/powerup/powerup.py share``, seeds 1 to 200) is the second method. It
runs its own deck, which stops at the read, and its longest step is a thousandth of the ramp with
breakpoints every 1 ns before the read, where the bench takes a two-hundredth and a tighter charge
tolerance. Both count the same ones at every condition, on this drawing as on the one before
(82, 112, 10 and 18 of 200 there). The driver's files are ``share_redraw_1us_125C.txt``,
``share_redraw_1us_125C_dhigh.txt``, ``share_redraw_100us_125C.txt`` and
``share_redraw_10ms_25C.txt`` in ``study/powerup/results`` (``share_m2after_*`` for the drawing
before). The driver wrote its times with six digits too, so before it was
changed to twelve its 10 ms runs read at the end of the ramp, not 20 ns after it. The 10 ms share
above was run after that change.

The four slow-ramp rows took 442 core-seconds in the run above (114, 118, 98 and 112 for the
1 us, 1 us with D rising, 100 us and 10 ms rows), summed over the run folders from each run's deck
to its last log line, one thread a run, against the 1,200 of the budget; that run shared the
machine with the characterisation, so the figures are high. On the drawing before, they took 400
core-seconds in ``signoff run --only spec`` and 349 in the clean-clone ``.ci/run`` of main at
90449c2, counted the same way. Before the slow runs
stopped at the power-up read, the 1 us row alone took about 490 core-seconds in the clean-clone
``.ci/run`` of main at f4ceb3d, counted the same way.

The first drawing leaned to Q = 1 at power-up (0.575 at 25 C, 0.61 at 125 C, where it left the
band), while its PUF mode was fair. The cause and the changes that removed it are in the cell
note, *jetsam_pufdff_1*, section Power-up, and the runs in ``study/powerup``. The same bench on
the CDL without parasitics (``signoff sim signoff/jetsam.toml puf_slice --schematic``, the same
seeds) gives a power-up share of 0.475 to 0.48 at 25 C and 0.525 at 125 C, and a PUF-mode share
of 0.445 to 0.47 at 25 C and 0.45 at 125 C, with agreement 1.00 and a longest settle time of
1.42 ns.

Output load
-----------

The second review asked for the slice to be run with Q loaded and then with Q_N loaded. Before
the PUF_B pad was widened, the same bench with ``load_on_qn=1`` (``signoff sim signoff/jetsam.toml puf_slice --at
load_on_qn=1``, the same seeds) gives:

.. list-table::
   :header-rows: 1

   * - figure
     - Q loaded, Q_N open
     - Q_N loaded, Q open
   * - power-up share, 25 C (1.08 / 1.20 / 1.32 V)
     - 0.505 / 0.505 / 0.505
     - 0.53 / 0.53 / 0.535
   * - power-up share, 125 C
     - 0.53
     - 0.58
   * - PUF-mode share, 25 C
     - 0.53 to 0.545
     - 0.53 to 0.545
   * - agreement, worst
     - 0.98 (1.08 V)
     - 0.98 (1.08 V)
   * - settle time, worst, 25 C / 125 C
     - 1.94 / 1.02 ns
     - 2.11 / 1.02 ns

PUF mode does not see the load, as the two output stages and the pull-downs intend. The power-up
response does: with the load on Q_N it leans further to 1 by 0.025 to 0.05, because the output
chain takes part in the ramp through N1S and N1T, which start from 0 V and reach the storage nodes
through the gate capacitance of the first stages. On the first drawing the same swap moved the
power-up share from 0.575 to 0.62 at 25 C and from 0.61 to 0.65 at 125 C. Both cases stay in the
band on this drawing, with 0.58 the highest.

Settle time and agreement
-------------------------

The per-sample logs of the spec run give a mean settle time (the longest of a run's three
evaluations) of 0.91, 0.63 and 0.48 ns at 1.08, 1.20 and 1.32 V and 0.58 ns at 125 C. At 1.08 V
one of the first 50 samples (seed 31) and one more of 200 (seed 105) answered differently after
ones and after zeros. The schematic without parasitics agreed in 50 of 50 at every condition
(``study/equaliser``). These are samples whose own offset is small enough that what is left of
the stored value after the 2 ns pulse decides them.

The settle time of the slowest samples depends on small changes. Seed 54 at 1.08 V, the slowest
on the drawing before, read 1.94 ns before the PUF_B pad was widened and 2.29 ns after, and on
the slave redraw seed 3 is the slowest at 1.98 ns. It also depends on the time step. On the first drawing the
slowest sample at 25 C was seed 3 at 1.08 V. The bench read 2.49 ns at 50 ps steps with a corner
every 5 ps on the release edge. With those corners it read 2.44 and 2.47 ns at 20 and 10 ps
steps, and without them 2.57 and 2.54 ns at 5 and 2 ps steps, and 2.36 ns at 50 ps. Near
metastability the resolve time follows the logarithm of a tiny starting difference, so a
numerical error of a few microvolts moves it by a tenth of a nanosecond. For an ordinary sample
the bench and a second simulation at 5 ps steps with ngspice's own ``meas`` of the last crossing
agree within 15 ps (``tests/test_bench_puf.py``, seed 1 at 1.08 V).

Systematic offset
-----------------

From the spec check of ``signoff run signoff/jetsam.toml`` on the slave redraw:

.. list-table::
   :header-rows: 1

   * - corner
     - offset_mv
     - gm_us
     - equalised level
   * - typ_1p20V_25C
     - 0.59
     - 73.9
     - 581 mV
   * - slow_1p08V_125C
     - 0.49
     - 35.2
     - 527 mV
   * - fast_1p32V_m40C
     - 0.62
     - 148.8
     - 635 mV

On the first drawing the offsets were 0.22 to 0.26 mV. The changes for the power-up balance
(*jetsam_pufdff_1*, Power-up) moved static wiring on S and T, and the PUF-mode offset grew to
0.58 to 0.68 mV. The drawing with its Metal2 off the rail bands gave 0.44 to 0.47 mV, and the
slave redraw gives 0.49 to 0.62 mV, under a third of the limit and some
twenty times below the random spread.

The conversion was checked against a second method on the CDL (``tests/test_bench_puf.py``). A
source in series with I3's input is bisected to 5 uV until the response flips, which finds the
CDL's own offset at -0.271 mV; the bench reads 0.264 mV on the same netlist. With the source set
5 mV to either side of that point, the bench reads 4.85 mV, 3% low, against the 25% allowed. At
2.2 mV to either side it reads 2.13 mV, which fails the row, and at 1.8 mV it reads 1.75 mV,
which passes.

Capacitance balance
-------------------

``python3 study/balance.py build/extracted/jetsam_pufdff_1.spice --nodes s t`` reads the
wiring capacitors that Magic extracted and the device terminals on each node. The files are in
``study/powerup/results`` (``balance_before.txt``, ``balance_after.txt`` and
``balance_m2after.txt``, ``balance_redraw.txt``). "Trimmed" is the drawing with the gate-column
trim and the Metal2 over the rails, "Metal2 off" the drawing with its Metal2 off the rail bands,
and "redraw" the slave redraw, whose slave carries G1d on MB and the dummy clock pair (DCLKB
and DCLKI are its nets).

.. list-table::
   :header-rows: 1

   * - net
     - S, first (fF)
     - T, first (fF)
     - S, trimmed (fF)
     - T, trimmed (fF)
     - S, Metal2 off (fF)
     - T, Metal2 off (fF)
     - S, redraw (fF)
     - T, redraw (fF)
   * - CLKB
     - 0.392
     - 0.095
     - 0.470
     - 0.095
     - 0.414
     - 0.099
     - 0.588
     - 0.094
   * - CLKI
     - 0.325
     - 0.033
     - 0.474
     - 0.033
     - 0.402
     - 0.031
     - 0.211
     - 0.032
   * - DCLKB
     - -
     - -
     - -
     - -
     - -
     - -
     - 0.098
     - 0.503
   * - DCLKI
     - -
     - -
     - -
     - -
     - -
     - -
     - 0.035
     - 0.358
   * - EQ
     - 0.216
     - 0.210
     - 0.216
     - 0.210
     - 0.227
     - 0.227
     - 0.325
     - 0.323
   * - MB
     - 0.083
     - 0.000
     - 0.024
     - 0.000
     - 0.024
     - 0.000
     - 0.094
     - 0.090
   * - N1S
     - 0.090
     - 0.034
     - 0.090
     - 0.034
     - 0.108
     - 0.057
     - 0.232
     - 0.054
   * - N1T
     - 0.021
     - 0.101
     - 0.021
     - 0.101
     - 0.032
     - 0.131
     - 0.024
     - 0.261
   * - VDD
     - 0.388
     - 0.850
     - 0.385
     - 0.845
     - 0.515
     - 0.945
     - 0.290
     - 0.521
   * - VSS
     - 0.634
     - 0.999
     - 0.631
     - 1.163
     - 0.487
     - 0.948
     - 0.478
     - 0.426
   * - S to T
     - 0.688
     - 0.688
     - 0.688
     - 0.688
     - 0.691
     - 0.691
     - 0.884
     - 0.884
   * - total
     - 2.839
     - 3.013
     - 3.002
     - 3.171
     - 2.908
     - 3.135
     - 3.261
     - 3.549

The last two drawings also have up to 0.004 fF on S and T from the inner nodes of the slave
inverters' stacks. The difference of the totals is -0.174 fF (-5.96% of the mean) on the first
drawing, -0.170 fF (-5.50%) on the trimmed one, -0.227 fF (-7.52%) with the Metal2 off the rails
and -0.287 fF (-8.44%) on the slave redraw, where the poly jumpers of the first stages add N1T and
N1S to S and T. The drain and source area (0.674 um2), perimeter (6.12 um) and gate area
(0.187 um2) on S and on T are equal. A total is a poor guide to the power-up value, which follows
the capacitance to nets that rise with VDD as against those that stay low; the cell note gives
that split.

Mismatch parameters
-------------------

``python3 study/mismatch.py`` reads the kit's ``cornerMOSlv.lib`` section mos_tt_mismatch and
the files it includes, at run time. For sg13_lv_nmos and sg13_lv_pmos they draw four parameters
with agauss while the instance's mm_ok is 1, its default.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - sg13_lv_nmos
     - sg13_lv_pmos
     - scaling
   * - delvto
     - threshold shift
     - 3.9 mV um
     - 2.2 mV um
     - 1/sqrt(m W L)
   * - factuo
     - mobility factor
     - 0.5% um
     - 0.33% um
     - 1/sqrt(m W L)
   * - dw
     - width offset
     - 4 nm
     - 4 nm
     - fixed
   * - dl
     - length offset
     - 2 nm
     - 2 nm
     - fixed

.. list-table::
   :header-rows: 1

   * - device size in the CDL (W / L, um)
     - devices
     - sigma of delvto
     - sigma of factuo
   * - nmos 0.30 / 0.13 (slave latch)
     - 6
     - 19.75 mV
     - 2.53%
   * - nmos 0.42 / 0.13
     - 9
     - 16.69 mV
     - 2.14%
   * - nmos 0.64 / 0.13
     - 5
     - 13.52 mV
     - 1.73%
   * - nmos 0.96 / 0.13 (E)
     - 1
     - 11.04 mV
     - 1.42%
   * - pmos 0.30 / 0.13 (slave latch)
     - 6
     - 11.14 mV
     - 1.67%
   * - pmos 0.42 / 0.13
     - 5
     - 9.42 mV
     - 1.41%
   * - pmos 0.84 / 0.13
     - 7
     - 6.66 mV
     - 1.00%

With 20 mV of threshold spread on each latch NMOS and 11 mV on each PMOS, the slave's random
offset is tens of millivolts, a hundred times the systematic 0.25 mV. Wire parasitics and the
global process spread are not varied in any run.

Conventional baseline
---------------------

jetsam_dff_1 is the flip-flop drawn the same way without the symmetry devices (*jetsam_dff_1*):
I3 drives T directly, and there is no G3, G1d, dummy clock pair or equaliser.
``benches/dff_slice.sp`` runs it with puf_slice's supply ramp, D, CLK, Q load, time step and
read, and prints powerup and settle_ns; it stops 0.45 ns after the power-up read, since the cell
has no PUF mode. ``tests/test_bench_dff.py`` runs it on a stand-in cell and on the CDL. The
stretch row ``dff_slice_powerup`` counts its share of ones over seeds 1 to 200, typical, 10 ns
ramp, D low: 0.14 (28 of 200) in ``signoff run signoff/jetsam.toml`` on the first drawing.

Systematic power-up offset by the trim of ``study/powerup`` (a source in series with I3's input,
bisected to 5 uV until the response flips; ``powerup.py offset --process``), 10 ns ramp, D low,
no mismatch, on the extracted cells (``offset_dff_corner_*.txt`` and
``offset_redraw_corner_*.txt``), mV, positive towards Q = 1:

.. list-table::
   :header-rows: 1

   * - corner
     - jetsam_dff_1
     - jetsam_pufdff_1
   * - tt, 1.20 V, 25 C
     - -16.955
     - -0.143
   * - ss, 1.08 V, 125 C
     - -16.615
     - -0.146
   * - ff, 1.32 V, -40 C
     - -15.744
     - -0.400

The random spread of the same offset on jetsam_dff_1, by the same trim with mismatch on seeds 1
to 20 (tt, 1.20 V, 25 C; ``offset_dff_10ns_seeds.txt``), has a mean of -17.08 mV and a standard
deviation of 15.21 mV. So the baseline's systematic offset is 1.1 times the random spread: it
leans clearly to Q = 0, a hundred times further than jetsam_pufdff_1, but it is not well above
the spread, as *jetsam-slice architecture* (The other slices) expected, and about one sample in
seven still powers up to 1.

Second method: the share of ones that the offset and the spread predict, Phi(-16.955 / 15.214) =
0.133, against the share that the study driver counts with ``study/powerup/powerup.sp``, the
deck that gives the same responses as ``benches/dff_slice.sp`` (``share_dff_10ns.txt``): 28 of
200, 0.140, 95% Wilson interval 0.099 to 0.195. The prediction lies inside the interval. On the
CDL the baseline leans less, -6.553 mV against a spread of 12.17 mV, predicting 0.295 where the
driver counts 66 of 200, 0.330 (0.269 to 0.398; ``offset_dff_schematic_10ns_seeds.txt`` and
``share_dff_schematic_10ns.txt``), so most of the extracted lean comes from the wiring.

Over slower ramps the baseline's offset shrinks at first (``offset_dff_ramps.txt``, mV):

.. list-table::
   :header-rows: 1

   * - ramp
     - 25 C
     - 125 C
   * - 10 ns
     - -16.955
     - -13.185
   * - 1 us
     - -9.717
     - -5.225
   * - 100 us
     - -3.732
     - -18.588

At 1 us and 125 C, the condition of ``puf_slice_powerup_slow``, the driver counts 71 of 200 ones,
0.355 (0.292 to 0.423; ``share_dff_1us_hot.txt``), where jetsam_pufdff_1's row gives 0.515.

Faults
------

Each patch is in ``tests/faults/`` and is planted by the faults check of ``signoff run`` in its
own copy, which rebuilds the views and reruns one check. In the run of ``signoff run
signoff/jetsam.toml --only faults`` on the slave redraw, with the patches regenerated against
its generator, all three were caught (743 s of wall time, most of it the clean spec run that the
check makes first on two cores, which now holds the four slow-ramp rows). The figures of the
first drawing are in brackets.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
     - figure
   * - g3_removed_layout
     - the generator no longer draws G3; the CDL keeps it
     - lvs of jetsam_pufdff_1
     - 22 NMOS and 19 PMOS in the layout against 23 and 20 in the schematic (20 and 17 against
       21 and 18)
   * - g3_removed_design
     - G3 removed in the generator and the CDL, so I3 drives T directly
     - spec puf_slice_offset
     - 4.97 to 6.83 mV over the three corners (4.47 to 6.08 mV; 8.09 mV on the CDL at 1.20 V
       in ``study/equaliser``)
   * - equaliser_narrowed
     - E at 0.30 um in the generator and the CDL
     - spec puf_slice_agree
     - agreement 0.04 at 1.08 V and at most 0.52 at 1.20 and 1.32 V, 50 samples (0 and at most
       0.48)

Budget
------

On the first drawing the spec check of the slice rows (``signoff run signoff/jetsam.toml --only
spec``) took 217 s of wall time and 1,132 core-seconds on 8 cores, for 800 runs of puf_slice and
three of puf_offset, against the 5 minutes that *jetsam-slice architecture* allows. A run of
puf_slice takes about 1.4 core-seconds.
