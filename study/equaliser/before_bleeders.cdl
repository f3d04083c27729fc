* jetsam_pufdff_1 before the bleeders: E alone equalises S and T; replaced by
* cells/jetsam_pufdff_1/jetsam_pufdff_1.cdl and kept for the sizing runs in results/

.SUBCKT jetsam_pufdff_1 D CLK PUF_B Q Q_N VDD VSS
*.PININFO D:I CLK:I PUF_B:I Q:O Q_N:O VDD:B VSS:B
* clock inverters: CLKB = !CLK, CLKI = !CLKB
MNCI1 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPCI1 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNCI2 CLKI CLKB VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPCI2 CLKI CLKB VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
* equaliser drive: EQ = NOR(CLKI, PUF_B)
MNNOR0 EQ PUF_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNNOR1 EQ CLKI VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPNOR0 NORP PUF_B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MPNOR1 EQ CLKI NORP VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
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
* slave: I4 drives S through G4 (clocked), I3 drives T through G3 (always on, on the dummy
* clocks); the latch is
* kept weak so that E can pull S and T together within a 2 ns PUF_B pulse at 1.08 V
MNG4 S CLKB X4 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNI4 X4 T VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPG4 S CLKI Y4 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPI4 Y4 T VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNG3 T DCLKB X3 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNI3 X3 S VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPG3 T DCLKI Y3 VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPI3 Y3 S VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* dummy write gate G1d on T, always off; its far side is MB, as G1's is
MNG1D T DCLKI MB VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPG1D T DCLKB MB VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* dummy clock pair for the gates of G3 and G1d: DCLKB = !VSS, DCLKI = !DCLKB, where CLKB and
* CLKI sit while CLK is low
MNDC1 DCLKB VSS VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPDC1 DCLKB VSS VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNDC2 DCLKI DCLKB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPDC2 DCLKI DCLKB VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* equaliser E between S and T
MNE T EQ S VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* output buffers: an equal first stage on each storage node, then the drivers
MNO1T N1T T VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPO1T N1T T VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNO1S N1S S VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPO1S N1S S VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* while EQ is high both first stages are held low, so that the output chain starts every
* evaluation from the same state and its history cannot reach S and T
MNPDT N1T EQ VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNPDS N1S EQ VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNQ Q N1T VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPQ Q N1T VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MNQN Q_N N1S VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MPQN Q_N N1S VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
