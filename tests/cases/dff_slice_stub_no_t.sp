* Broken stand-in for jetsam_dff_1 in the tests of benches/dff_slice.sp: dff_slice_stub.sp with
* its node t named tt
.param part=9n settle=0.5n plateau=1 side=1
.subckt jetsam_dff_1 D CLK Q Q_N VDD VSS
Bpart part VSS V = (time < {part}) ? 0 : {side} * min({plateau}, (time - {part}) * 0.9 / {settle})
Bt tt VSS V = {vdd} / 2 * (1 + v(part))
Bs s VSS V = {vdd} / 2 * (1 - v(part))
Eq Q VSS tt VSS 1
Eqn Q_N VSS s VSS 1
.ends
