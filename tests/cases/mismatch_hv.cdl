* a device type that the low-voltage model files do not define
.SUBCKT mismatch_hv A B VDD VSS
MN1 A B VSS VSS sg13_lv_nmos m=1 w=1u l=0.25u ng=1
MN2 B A VSS VSS sg13_hv_nmos m=1 w=1u l=0.45u ng=1
.ENDS
