* Stand-in for jetsam_dff_1 in the tests of benches/dff_slice.sp. S and T sit at VDD/2 until part
* (by default 9 ns, 90% of the bench's 10 ns ramp), then part linearly so that |S - T| reaches
* 0.9 VDD after settle and stops at plateau times VDD; side = 1 puts T (and Q) high, -1 puts S high.
.param part=9n settle=0.5n plateau=1 side=1
.subckt jetsam_dff_1 D CLK Q Q_N VDD VSS
Bpart part VSS V = (time < {part}) ? 0 : {side} * min({plateau}, (time - {part}) * 0.9 / {settle})
Bt t VSS V = {vdd} / 2 * (1 + v(part))
Bs s VSS V = {vdd} / 2 * (1 - v(part))
Eq Q VSS t VSS 1
Eqn Q_N VSS s VSS 1
.ends
