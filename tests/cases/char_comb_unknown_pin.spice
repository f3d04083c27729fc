* sg13g2_mux2_1 with a port that its function table does not know (SE)
.subckt sg13g2_mux2_1 X A0 A1 S SE VDD VSS
X0 X A0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends sg13g2_mux2_1
