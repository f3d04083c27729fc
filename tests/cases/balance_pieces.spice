* the latch of balance_case.spice with s and t in RC pieces
.subckt balance_pieces s t VDD VSS CLK
X0 s__1 t__2 VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.2u w=0.5u l=0.2u
X1 t__1 s__2 VSS VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.1p ps=1.2u w=0.6u l=0.2u
X2 S__2 CLK T__2 VSS sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=1u l=0.1u
R0 s__1 s__2 12.5
R1 t__1 t__2 12.5
C0 s__1 VDD 1.25f
C1 s__2 VDD 0.75f
C2 t__1 VDD 4f
C3 S__1 CLK 1.5f
C4 T__2 clk 0.5f
C5 s__1 t__1 3f
C6 s__2 t__2 1f
C7 s__1 s__2 0.25f
C8 VDD VSS 10f
.ends balance_pieces
