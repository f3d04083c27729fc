* Stand-in for jetsam_dff_1 in the tests of study/powerup/powerup.py. S and T are driven as in
* powerup_stub.spice, so the planted source at I3's input (X0 and X1, on those ideal nodes) never
* flips the response.
.param start=9n settle=1n plateau=1 side=1
.subckt jetsam_dff_1 D CLK Q Q_N VDD VSS
Bpart part VSS V = (time < {start}) ? 0 : {side} * min({plateau}, (time - {start}) * 0.9 / {settle})
Bt t VSS V = {vdd} / 2 * (1 + v(part))
Bs s VSS V = {vdd} / 2 * (1 - v(part))
X0 t s VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 t s VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Eq Q VSS t VSS 1
Eqn Q_N VSS s VSS 1
.ends
