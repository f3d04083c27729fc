jetsam_block
============

Overview
--------

jetsam_block is the first routed block of the library. It holds a register of 8 jetsam_pufdff_1,
chained Q to D, and jetsam_ctrl, a small FSM on sg13g2_stdcell that reads the register out and
runs its PUF evaluation. Beside it sits a twin register of 8 jetsam_dff_1, the conventional
baseline, so that the baseline is placed and routed next to the symmetric cell.
OpenROAD-flow-scripts places and routes the block on the ihp-sg13g2 platform from
``block/config.mk``, and ``signoff run`` checks the result (DRC and LVS of the whole block, every
row cell used as drawn) in its routed check. The macro, the load muxes of the registers, the
PRBS path and the rest of the twin register join it later.

The register cells are placed by the tool like ordinary cells. The FSM feeds the register's last
Q back into its first D while it reads out, so a readout rotates the word once round and leaves
it in place. The twin register (u_twin0 to u_twin7) takes the same D on the same register clock,
so it shifts the same bits, and its last Q is the second serial output dout_twin. Its D passes
through jetsam_prbsfb_1 (u_twin_feedback, with A and B on the twin's bits 5 and 6 as in the
macro) with PRBS held low, and PUF_B reaches the eight jetsam_pufdff_1 through the PUF_B buffer of
jetsam_spinedrv_4 (u_spine, whose clock and load buffers are held low and unused), so that every
slice of the library is placed and routed in the block. Synthesis also maps some of the FSM's
two-way selections onto jetsam_scanmux_1, which our typical Liberty offers beside the kit's
cells.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - clk
     - input
     - 1
     - block clock, 20 ns in the SDC; the FSM runs on its rising edges and the register clock is
       gated from it
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low; held low from power-on until the power-up readout
   * - cmd_read
     - input
     - 1
     - readout command, taken on a rising clk edge in IDLE
   * - cmd_puf
     - input
     - 1
     - PUF evaluation command, taken on a rising clk edge in IDLE; wins over cmd_read
   * - puf_cycles
     - input
     - 4
     - length of the PUF_B pulse in clk cycles, taken with cmd_puf; 0 gives one cycle, like 1
   * - busy
     - output
     - 1
     - high from the edge that takes a command to the edge that ends its readout; commands are
       ignored meanwhile
   * - dout
     - output
     - 1
     - readout bit, register bit 7 (nearest the output) first and bit 0 last
   * - dout_valid
     - output
     - 1
     - high for exactly 8 cycles of a readout, one for each bit on dout
   * - dout_twin
     - output
     - 1
     - Q of u_twin7, the twin register's bit 7, unregistered

Operation
---------

.. list-table::
   :header-rows: 1

   * - state
     - what it does
     - exit
   * - IDLE
     - register clock enable low, PUF_B high, busy low
     - cmd_puf: to EQUALISE with PUF_B low; otherwise cmd_read: to READ with the enable high
   * - EQUALISE
     - PUF_B low with the register clock off; counts the cycles
     - after max(puf_cycles, 1) cycles: to SETTLE, PUF_B high
   * - SETTLE
     - PUF_B high and the register clock off for one cycle while the slaves resolve
     - next edge: to READ, enable high
   * - READ
     - 8 register clock edges; on each dout takes the last Q and dout_valid is high; the 8th
       clears the enable
     - the 9th edge: to IDLE

rst_n low takes every state to IDLE at once, with the register clock low and PUF_B high. A
reset during a readout leaves the word rotated part of the way round, and a bit whose clock
pulse the reset cut short holds an undefined value.

A readout takes 9 cycles (180 ns) from the command edge to IDLE. The command edge (E0) sets the
enable, the register is clocked on E1 to E8, and dout shows bit 7 after E1, bit 6 after E2 and
so on to bit 0 after E8. A power-up readout is the same sequence as the first command after
rst_n is released:

1. Power on with rst_n low. The block clock may run; the register clock stays low.
2. Release rst_n away from a rising clk edge.
3. Hold cmd_read high over one rising edge while busy is low (E0).
4. Take dout on the rising edges E2 to E9, while dout_valid is high: bits 7 to 0 of the
   power-up word.
5. At E9 busy falls, and the register holds the power-up word again.

The twin register is clocked on E1 to E8 as well, and on each of them u_twin0 takes the pufdff
register's bit 7, like u_bit0. A bit that u_twin0 takes in on one edge reaches dout_twin on the
seventh edge after it. Because dout_twin comes straight from u_twin7 and dout from a flop of the
FSM, dout_twin runs one cycle ahead of dout. For example, if the twin holds T and the pufdff
register W when the command is taken, dout_twin shows T[7] before E1, T[6] after E1 and so on to
T[0] after E7, and W[7] after E8, when the twin holds W. In flip-flop mode both registers hold
the same word once one readout has passed. A PUF evaluation leaves the twin's word unchanged,
because the twin has no PUF_B and its clock stays low until the readout, which shifts out the
twin's old word and copies in the resolved one.

A PUF evaluation with puf_cycles = n and N = max(n, 1) takes N + 10 cycles (11 cycles, 220 ns,
for n = 0 or 1; 500 ns for n = 15):

1. In IDLE, hold cmd_puf high with puf_cycles = n over one rising edge (edge 0); PUF_B falls.
2. At edge N PUF_B rises, after N x 20 ns low; the cells need 2 ns to equalise, also at 1.08 V
   and -40 C with slow devices (*jetsam_pufdff_1*, Results).
3. Edge N + 1 starts the readout, so the slaves have a whole cycle to resolve against the 3 ns
   of the settle row.
4. Edges N + 2 to N + 9 clock the register, and dout gives the resolved word, bit 7 first.

Clock gating
------------

No register clock edge may come between power-on and the first readout, because it would copy
the masters into the slaves and overwrite the power-up values. PUF_B may be low only while the
register clock is low. The register clock is the block clock through the kit's clock gate
sg13g2_slgcp_1, whose enable comes from a flop that rst_n clears, and then through an
sg13g2_and2_1 with clock_armed. clock_armed is a flop that rst_n clears and that is set on the
first falling clk edge after rst_n rises. The gate's latch has no reset and may come up open, so
without the AND a clock running during power-up could reach the register. Both PUF_B and the
enable come straight from flops, so neither can glitch. The SDC gives the PUF_B pins of the
register a false path with its reason. The Liberty has no arc on PUF_B, so the timer reports the
pins as no endpoints (STA-1551) and the exception matches nothing today.

Taps and supply
---------------

Neither flip-flop has well ties, so ``block/tapcell.tcl`` places jetsam_tapcap as the end cap at
both ends of every row and as taps, with tapcell's distance of 20 um, staggered between
neighbouring rows. ``block/check_taps.py`` reads the final DEF and fails unless every row starts
and ends with a jetsam_tapcap and every point of a jetsam_pufdff_1 or jetsam_dff_1 lies within
20 um, along the row, of a tap in its own row or a row beside it. It also fails on a jetsam cell
whose width it does not know, so a new slice cannot go unchecked. The routed DRC runs the kit's
LU.a and LU.b.

``block/pdn.tcl`` builds the platform's own grid. A ring on TopMetal1 and TopMetal2 runs round
the core, Metal1 followpins cover the rails, and VDD and VSS stripes 2.2 um wide cross the core on
TopMetal1 (vertical) and TopMetal2 (horizontal), one pair every 75.6 um, the first 13.6 um into the
core. Each TopMetal1 stripe drops a via stack onto every rail of its own net that it crosses, and
TopMetal2 joins TopMetal1 where the two cross. Widths, pitches and offsets are the platform's. Only
the ring's connection to pads is left out, because the block has none. The macro grid will be
added to the same script.

A stack's Metal2 pad is 1.84 x 0.29 um, centred on the rail. M2.e asks 0.24 um between a pad that
wide and any other Metal2, so the slices keep their own Metal2 at least 0.46 um from their top and
bottom edges, which also leaves room for a pad as wide as the rail. ``block/grid_crossings.py``
reads the final DEF and lists, for each flip-flop given with ``--master``, the stripes that cross
one and the stacks whose pad lands on one. ``make block`` prints that list for jetsam_pufdff_1
and jetsam_dff_1.

In ``make block`` with jetsam_pufdff_1 22.56 um wide (the bleeders' drawing), one TopMetal1
stripe (x = 69.16 um) crosses u_bit5 to u_bit7 and u_twin1 to u_twin4, and a TopMetal2 stripe
crosses u_bit2. Six VDD via stacks on the TopMetal1 stripe (y = 68.04 to 98.28 um) put their pads
on the rails of those seven cells, and the routed check passes. With the slave redraw (18.72 um
wide) the TopMetal1 stripe crossed u_bit3 to u_bit7 and u_twin5 to u_twin7 (twin register
change, 619f29f), and before the twin register all 8 flip-flops, with two VDD stacks on u_bit6
and u_bit7. A drawing of the Metal2 redraw, which ran Metal2
0.13 um inside its VDD edge, gave six shorts to VDD and three M2.e markers beside those pads in
the routed check.

While the slave was redrawn, the detailed router found no access point (DRT-0073) for D on all
8 flip-flops when only one Metal2 track stayed free over the D wall, and on one or two of them
with two free tracks, and for Q when the Q driver sat between the master and the slave. The
present drawing leaves two Metal2 tracks free over D, makes D's pin the part of its wall under
them with a tab to the left, and keeps Q at the left edge, and ``make block`` routes.

Testbench
---------

``block/tb/tb_jetsam_block.sv`` runs with a fixed seed at RTL (Icarus Verilog and Verilator) and
on the netlist that the flow's synthesis writes (Icarus Verilog), with the kit's Verilog models
and those of our two flip-flops, each run once with the clock low and once with it high at
power-on. The jetsam_pufdff_1 model gives x after PUF mode, so the testbench writes known values
into its slaves before each readout. It checks that no register clock edge comes between reset and
the first readout, that each readout gives the 8 stored bits in order with exactly 8 edges and
keeps the word, that PUF_B is low only while the register clock is low and for the programmed
count, the smallest included, and that a reset in every state returns the FSM to IDLE with the
clock low. ``make block-sim`` runs it, and ``make test`` runs it after the flow.

For the twin register it checks, in every readout, the 9 values of dout_twin given under
Operation (one before E1 and one at each bit of dout), 8 edges at u_twin0 and u_twin7, and the
pufdff word in the twin afterwards. In every PUF evaluation it checks that the twin's word and
clock stay unchanged until the readout. The testbench writes a word into the twin at power-on,
since the model starts at x, and after each reset test, which leaves the word part shifted.
Otherwise the twin's word is what the previous readout left there.

Under Verilator 26 checks a run are listed misses, all of the item "register x after PUF mode":
Verilator has no x, so the unresolved slave of the model reads as 0. The flip-flop models run on
the edges of their inputs and set the slave by non-blocking assignment, so a chain of them on one
clock shifts one bit an edge under Verilator as under Icarus. Before the jetsam_pufdff_1 model
took this form, Verilator listed 198 misses a run, because the model's level-sensitive block let
a word race through the register. The netlist does not run under Verilator, because Verilator
5.046 leaves the delayed reset of the kit's flop models undriven.

Results
-------

From ``make block`` (8 jobs) with the bleeders' jetsam_pufdff_1 (working tree on aa180a2, ORFS
work in ``build/block``), the flow's reports, ``block/check_taps.py`` and
``block/grid_crossings.py``; the rows marked 619f29f are from the twin register's change, with
the slave redraw. The routed check is from ``signoff run signoff/jetsam.toml --only
routed -j 4 --out build/signoff_routed_twin``. ``CORE_UTILIZATION`` stayed at 35 and the flow
placed and routed the twin register without other changes. The machine has 8 cores, and a signoff
faults run (3 jobs) ran beside ``make block`` for its last 40 s.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - core area
     - 6516 um2 (die 117.7 x 117.7 um); 3037 um2 of cells, 47%
   * - kit cells
     - 111, and 992 fill cells
   * - jetsam_pufdff_1 / jetsam_dff_1
     - 8 / 8
   * - jetsam_tapcap
     - 88 (42 end caps, 46 taps)
   * - farthest point of a tapless cell from a tap
     - 9.36 um
   * - worst setup slack, typical corner
     - 6.10 ns at 20 ns
   * - worst hold slack, typical corner
     - 0.19 ns
   * - TopMetal1 / TopMetal2 stripes over a jetsam_pufdff_1
     - 1 (over u_bit5 to u_bit7) / 1 (over u_bit2)
   * - TopMetal1 / TopMetal2 stripes over a jetsam_dff_1
     - 1 (over u_twin1 to u_twin4) / 0
   * - via stacks whose Metal2 pad lands on a flip-flop
     - 3 on u_bit5 to u_bit7, 3 on u_twin1 to u_twin4
   * - wall time of ``make block``, 8 jobs, beside no other run
     - 5 min 35 s (335 s)
   * - wall time of checks in ``signoff run signoff/jetsam.toml`` (clean-clone ``.ci/run`` of
       87d212f)
     - routed 17 s, spec 321 s, faults 128 s
   * - wall time of ``.ci/run`` on a clean clone of 87d212f
     - 20 min 18 s (1218 s), 5417 core-seconds, with characterisation and study runs beside it
       for most of its time
   * - routed check
     - pass in 15 s: DRC clean in the kit's KLayout deck, LVS 1466 devices match, all three row
       cells used as drawn
   * - testbench, RTL, Icarus Verilog / Verilator (``make -f block/Makefile.sim rtl JOBS=4``)
     - 1237 checks pass / 1211 pass and 26 listed misses, a run in each power-on phase
   * - testbench, netlist, Icarus Verilog (``synth gate`` and ``make block-sim JOBS=4``)
     - 1235 checks pass a run, on the development netlist and on the flow's, no failure

With the three combinational slices in the block (jetsam_prbsfb_1 on the twin's input,
jetsam_spinedrv_4 on PUF_B, and four jetsam_scanmux_1 that synthesis chose in the FSM), the
clean-clone ``.ci/run`` of commit d85291f (``make block``, ``make block-sim`` and ``signoff run``)
routed it, the routed check passed 8 of 8 items (every one of the six row cells used as
drawn), and the testbench passed 1263 checks a run at RTL in Icarus Verilog, 1237 and the 26
listed misses in Verilator, and 1261 on the flow's netlist, in each power-on phase. The PUF_B low
time is now checked at the FSM's side of the spine driver's buffer, whose rise and fall delays
differ by 22 ps in the model, and at the register's pin within 0.1 ns of it. The other figures of
the table above were not measured again.
