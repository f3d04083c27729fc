* Stand-in for jetsam_pufdff_1 in the tests of study/powerup/powerup.sp. S and T sit at VDD/2
* until start (90% of the ramp), then part linearly so that |S - T| reaches 0.9 VDD after settle
* and stops at plateau times VDD; side = 1 puts T (and Q) high, -1 puts S high.
.param start=9n settle=1n plateau=1 side=1
.subckt jetsam_pufdff_1 D CLK PUF_B Q Q_N VDD VSS
Bpart part VSS V = (time < {start}) ? 0 : {side} * min({plateau}, (time - {start}) * 0.9 / {settle})
Bt t VSS V = {vdd} / 2 * (1 + v(part))
Bs s VSS V = {vdd} / 2 * (1 - v(part))
Eq Q VSS t VSS 1
Eqn Q_N VSS s VSS 1
.ends
