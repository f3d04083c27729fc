* Broken stand-in without node t for jetsam_pufdff_1 in the tests of benches/puf_slice.sp. S and T part linearly from
* VDD/2 at the start of each evaluation of the bench (9, 38.05 and 51.05 ns) so that |S - T|
* reaches 0.9 VDD after settle_pu, settle_ones and settle_zeros; side_* = 1 puts T (and Q) high,
* -1 puts S high. Between the evaluations both sit at VDD/2, as while equalised.
.param settle_pu=0.5n settle_ones=1n settle_zeros=1n side_pu=1 side_ones=1 side_zeros=1
.subckt jetsam_pufdff_1 D CLK PUF_B Q Q_N VDD VSS
Bpart part VSS V = (time < 9n) ? 0 :
+ (time < 36n) ? {side_pu} * min(1, (time - 9n) * 0.9 / {settle_pu}) :
+ (time < 38.05n) ? 0 :
+ (time < 49n) ? {side_ones} * min(1, (time - 38.05n) * 0.9 / {settle_ones}) :
+ (time < 51.05n) ? 0 :
+ {side_zeros} * min(1, (time - 51.05n) * 0.9 / {settle_zeros})
Bt tt VSS V = {vdd} / 2 * (1 + v(part))
Bs s VSS V = {vdd} / 2 * (1 - v(part))
Eq Q VSS tt VSS 1
Eqn Q_N VSS s VSS 1
.ends
