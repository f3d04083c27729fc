* jetsam_spinedrv_4 stand-in: each output an ideal copy of its input through a series resistor
.subckt jetsam_spinedrv_4 CLK PUF_B LOAD CLK_SPINE PUF_B_SPINE LOAD_SPINE VDD VSS
.param r_drive=20k
Eclk nclk VSS CLK VSS 1
Rclk nclk CLK_SPINE {r_drive}
Epuf npuf VSS PUF_B VSS 1
Rpuf npuf PUF_B_SPINE {r_drive}
Eload nload VSS LOAD VSS 1
Rload nload LOAD_SPINE {r_drive}
.ends
