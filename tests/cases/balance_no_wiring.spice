* t is on devices but no capacitor touches it
.subckt balance_no_wiring s t VDD VSS
X0 s t VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.2u w=0.5u l=0.2u
X1 t s VSS VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.1p ps=1.2u w=0.6u l=0.2u
C0 s VDD 2f
.ends balance_no_wiring
