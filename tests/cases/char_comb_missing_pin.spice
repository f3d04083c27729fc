* sg13g2_mux2_1 without its select port S
.subckt sg13g2_mux2_1 X A0 A1 VDD VSS
X0 X A0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_mux2_1
