* a netlist that holds another cell than the one the bench asks for
.subckt nokit_mux2 A0 A1 S X VDD VSS
.ends
