* an extracted netlist that holds another cell only
.subckt other_cell A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends other_cell
