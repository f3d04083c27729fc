* a latch whose first node is named tb, so there is no s
.subckt balance_no_s tb t VDD VSS
X0 tb t VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.2u w=0.5u l=0.2u
X1 t tb VSS VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.1p ps=1.2u w=0.6u l=0.2u
C0 tb VDD 2f
C1 t VDD 4f
C2 tb t 4f
.ends balance_no_s
