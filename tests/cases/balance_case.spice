* hand-written latch with round values, names in mixed case
.subckt balance_case s t VDD VSS CLK
X0 s t VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.2u w=0.5u l=0.2u
X1 t s VSS VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.1p ps=1.2u w=0.6u l=0.2u
X2 S CLK T VSS sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u
+ w=1u l=0.1u
X3 VDD VSS rppd w=1u l=2u
C0 s VDD 2f
C1 t VDD 4e-15
C2 S CLK 1.5f
C3 T clk 0.5f
C4 s t 4f
C5 VDD VSS 10f
.ends balance_case
