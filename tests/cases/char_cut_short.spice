* an extracted netlist whose subcircuit has no .ends
.subckt jetsam_pufdff_1 D CLK PUF_B Q Q_N VDD VSS
X0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
