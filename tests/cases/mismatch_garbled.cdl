* a width that is not a number
.SUBCKT mismatch_garbled A B VDD VSS
MN1 A B VSS VSS sg13_lv_nmos m=1 w=1.0.0u l=0.25u ng=1
.ENDS
