* a latch whose second node is named sb, so there is no t
.subckt balance_no_t s sb VDD VSS
X0 s sb VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.2u w=0.5u l=0.2u
X1 sb s VSS VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.1p ps=1.2u w=0.6u l=0.2u
C0 s VDD 2f
C1 sb VDD 4f
C2 s sb 4f
.ends balance_no_t
