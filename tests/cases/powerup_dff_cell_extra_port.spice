* powerup_dff_cell.spice with its ports in another order and an extra port EN
.subckt jetsam_dff_1 VDD VSS Q_N Q CLK D EN
X0 t s VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 VDD s T VDD sg13_lv_pmos w=0.3u l=0.13u
X2 s clkb x4 VSS sg13_lv_nmos w=0.3u l=0.13u
X3 x4 t VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X4 s clki y4 VDD sg13_lv_pmos w=0.3u l=0.13u
X5 y4 t VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X6 n1s s VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X7 n1s s VDD VDD sg13_lv_pmos w=0.42u l=0.13u
X8 Q_N n1s VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X9 Q n1t VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X10 mb clki s VSS sg13_lv_nmos w=0.3u l=0.13u
X11 n1t t VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X12 clkb CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X13 clki clkb VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X14 mb D VSS VSS sg13_lv_nmos w=0.64u l=0.13u
Cw0 s VDD 1f
Cw1 VDD t 2e-15
Cw2 s t 3f
.ends jetsam_dff_1
