* Stand-in for jetsam_spinedrv_4 in the tests of benches/puf_spine.sp: each spine output is an
* ideal copy of its input. Put after the stand-in of jetsam_pufdff_1 (puf_slice_stub.sp).
.subckt jetsam_spinedrv_4 CLK PUF_B LOAD CLK_SPINE PUF_B_SPINE LOAD_SPINE VDD VSS
Eclk CLK_SPINE VSS CLK VSS 1
Epuf PUF_B_SPINE VSS PUF_B VSS 1
Eload LOAD_SPINE VSS LOAD VSS 1
.ends
