* Stand-in for jetsam_pufdff_1 in the tests of benches/puf_slice.sp. S and T part linearly from
* VDD/2 at part_pu, part_ones and part_zeros (by default the starts of the bench's evaluations
* with the 10 ns ramp: 9, 38.05 and 51.05 ns) so that |S - T| reaches 0.9 VDD after settle_pu,
* settle_ones and settle_zeros; side_* = 1 puts T (and Q) high, -1 puts S high. For 2.05 ns
* before part_ones and part_zeros both sit at VDD/2, as while equalised.
.param settle_pu=0.5n settle_ones=1n settle_zeros=1n side_pu=1 side_ones=1 side_zeros=1
.param part_pu=9n part_ones=38.05n part_zeros=51.05n
.subckt jetsam_pufdff_1 D CLK PUF_B Q Q_N VDD VSS
Bpart part VSS V = (time < {part_pu}) ? 0 :
+ (time < {part_ones - 2.05n}) ? {side_pu} * min(1, (time - {part_pu}) * 0.9 / {settle_pu}) :
+ (time < {part_ones}) ? 0 :
+ (time < {part_zeros - 2.05n}) ? {side_ones} * min(1, (time - {part_ones}) * 0.9 / {settle_ones}) :
+ (time < {part_zeros}) ? 0 :
+ {side_zeros} * min(1, (time - {part_zeros}) * 0.9 / {settle_zeros})
Bt t VSS V = {vdd} / 2 * (1 + v(part))
Bs s VSS V = {vdd} / 2 * (1 - v(part))
Eq Q VSS t VSS 1
Eqn Q_N VSS s VSS 1
.ends
