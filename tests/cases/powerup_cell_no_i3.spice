* powerup_cell.spice without I3
.subckt powerup_cell CLK PUF_B Q Q_N VDD VSS
X2 t VDD x3 VSS sg13_lv_nmos w=0.3u l=0.13u
X3 t VSS y3 VDD sg13_lv_pmos w=0.3u l=0.13u
X4 VSS VSS t VSS sg13_lv_nmos w=0.3u l=0.13u
X5 VSS VDD t VDD sg13_lv_pmos w=0.3u l=0.13u
X6 n1t t VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X7 n1s s VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X8 Q n1t VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X9 Q_N n1s VSS VSS sg13_lv_nmos
+ w=0.64u l=0.13u
X10 clkb CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X11 clki clkb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X12 n1s VDD VSS VSS sg13_lv_nmos w=0.42u l=0.13u
Cw0 s VDD 1f
Cw1 VDD t 2e-15
Cw2 s clkb 3f
Cw3 clki T 4f
Cw4 s t 5f
Cw5 n1t clkb 6f
Cw6 Q VSS 7f
Cw7 VDD VSS 8f
Cw8 clkb clki 9f
Cw9 n1s Q_N 10f
.ends powerup_cell
