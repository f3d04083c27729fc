* a device with its mismatch switched off
.SUBCKT mismatch_switch_off A B VDD VSS
MN1 A B VSS VSS sg13_lv_nmos m=1 w=1u l=0.25u ng=1 mm_ok=0
.ENDS
