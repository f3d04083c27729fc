* jetsam_spinedrv_4 stand-in whose LOAD_SPINE is never driven
.subckt jetsam_spinedrv_4 CLK PUF_B LOAD CLK_SPINE PUF_B_SPINE LOAD_SPINE VDD VSS
Eclk nclk VSS CLK VSS 1
Rclk nclk CLK_SPINE 20k
Epuf npuf VSS PUF_B VSS 1
Rpuf npuf PUF_B_SPINE 20k
Rload LOAD_SPINE VSS 1meg
.ends
