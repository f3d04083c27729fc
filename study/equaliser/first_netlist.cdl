* jetsam_pufdff_1, first netlist: transmission-gate G3 and G4, single output inverters;
* replaced by cells/jetsam_pufdff_1/jetsam_pufdff_1.cdl and kept for the first sizing runs

.SUBCKT jetsam_pufdff_1 D CLK PUF_B Q Q_N VDD VSS
*.PININFO D:I CLK:I PUF_B:I Q:O Q_N:O VDD:B VSS:B
* clock inverters
MNCLKB CLKB CLK VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPCLKB CLKB CLK VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNCLKI CLKI CLKB VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPCLKI CLKI CLKB VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* master latch
MNTGIN D CLKB M1 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPTGIN D CLKI M1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNM2 M2 M1 VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPM2 M2 M1 VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MPFB0 FBP M2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPFB1 M1 CLKB FBP VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNFB1 M1 CLKI FBN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNFB0 FBN M2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* write gate G1
MNG1 M2 CLKI S VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPG1 M2 CLKB S VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* symmetric slave latch
MNI3 A3 S VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPI3 A3 S VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNG3 A3 VDD T VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPG3 A3 VSS T VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNI4 A4 T VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPI4 A4 T VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNG4 A4 CLKB S VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPG4 A4 CLKI S VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* dummy write gate G1d, always off
MNG1D GD VSS T VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPG1D GD VDD T VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* equaliser E and its NOR
MNE S EQ T VSS sg13_lv_nmos m=1 w=1.000u l=130.00n ng=1
MNNOR0 EQ CLKI VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNNOR1 EQ PUF_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPNOR0 NORP PUF_B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MPNOR1 EQ CLKI NORP VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* output inverters
MNQ Q S VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPQ Q S VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNQN Q_N T VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPQN Q_N T VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
