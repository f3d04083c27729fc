* sizes with round areas: 0.25 um2 twice, 1 um2 through m=4, and 4 um2
.SUBCKT mismatch_case A B VDD VSS
*.PININFO A:B B:B VDD:B VSS:B
MN1 A B VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.25u ng=1
MN2 B A VSS VSS sg13_lv_nmos w=1u l=250n
MN3 A A VSS VSS sg13_lv_nmos m=4 w=1u
+ l=0.25u
MP1 A B VDD VDD sg13_lv_pmos m=1 w=4u l=1u ng=2
.ENDS
