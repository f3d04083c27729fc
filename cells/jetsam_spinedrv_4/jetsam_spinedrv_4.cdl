* jetsam_spinedrv_4: three non-inverting buffers that drive the macro's clock, PUF-enable and
* load spines, each with the device sizes of the kit's sg13g2_buf_4

.SUBCKT jetsam_spinedrv_4 CLK PUF_B LOAD CLK_SPINE PUF_B_SPINE LOAD_SPINE VDD VSS
*.PININFO CLK:I PUF_B:I LOAD:I CLK_SPINE:O PUF_B_SPINE:O LOAD_SPINE:O VDD:B VSS:B
* clock spine
MNCLK1 N1CLK CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MPCLK1 N1CLK CLK VDD VDD sg13_lv_pmos m=1 w=1.68u l=130.00n ng=2
MNCLK2 CLK_SPINE N1CLK VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MPCLK2 CLK_SPINE N1CLK VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
* PUF-enable spine
MNPUF1 N1PUF_B PUF_B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MPPUF1 N1PUF_B PUF_B VDD VDD sg13_lv_pmos m=1 w=1.68u l=130.00n ng=2
MNPUF2 PUF_B_SPINE N1PUF_B VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MPPUF2 PUF_B_SPINE N1PUF_B VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
* load spines
MNLOAD1 N1LOAD LOAD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=2
MPLOAD1 N1LOAD LOAD VDD VDD sg13_lv_pmos m=1 w=1.68u l=130.00n ng=2
MNLOAD2 LOAD_SPINE N1LOAD VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MPLOAD2 LOAD_SPINE N1LOAD VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
.ENDS
