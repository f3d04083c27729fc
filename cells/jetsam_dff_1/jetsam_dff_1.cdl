* jetsam_dff_1: positive-edge D flip-flop, the conventional baseline of jetsam_pufdff_1, with
* its clock inverters, master latch, write gate, clocked feedback and output stages

.SUBCKT jetsam_dff_1 D CLK Q Q_N VDD VSS
*.PININFO D:I CLK:I Q:O Q_N:O VDD:B VSS:B
* clock inverters: CLKB = !CLK, CLKI = !CLKB
MNCI1 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPCI1 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNCI2 CLKI CLKB VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPCI2 CLKI CLKB VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* master latch, transparent while CLK is low
MNTGIN D CLKB MA VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPTGIN D CLKI MA VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNMI MB MA VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPMI MB MA VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNFB1 MA CLKI FBN VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNFB0 FBN MB VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPFB1 MA CLKB FBP VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPFB0 FBP MB VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* write gate G1, on while CLK is high
MNG1 MB CLKI S VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPG1 MB CLKB S VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave: I4 drives S through G4 (clocked), I3 drives T directly
MNG4 S CLKB X4 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNI4 X4 T VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPG4 S CLKI Y4 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPI4 Y4 T VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNI3 T S VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPI3 T S VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* output buffers: an equal first stage on each storage node, then the drivers
MNO1T N1T T VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPO1T N1T T VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNO1S N1S S VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPO1S N1S S VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNQ Q N1T VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPQ Q N1T VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNQN Q_N N1S VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPQN Q_N N1S VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
