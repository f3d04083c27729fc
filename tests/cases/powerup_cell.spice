* hand-written slave and output stages with round values, names in mixed case; X1 has I3's
* PMOS with drain and source the other way round, as Magic may write it
.subckt powerup_cell CLK PUF_B Q Q_N VDD VSS
X0 x3 s VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 VDD s y3 VDD sg13_lv_pmos w=0.3u l=0.13u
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
X13 mb clki VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X14 clkb CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
X15 VDD clkb clki VDD sg13_lv_pmos w=0.84u l=0.13u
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
