`timescale 1ns/1ps
`celldefine
// Simulation model of jetsam_spinedrv_4, the three buffers that drive the macro's clock,
// PUF-enable and load spines.
module jetsam_spinedrv_4 (CLK, PUF_B, LOAD, CLK_SPINE, PUF_B_SPINE, LOAD_SPINE);

	input CLK, PUF_B, LOAD;
	output CLK_SPINE, PUF_B_SPINE, LOAD_SPINE;

	buf (CLK_SPINE, CLK);
	buf (PUF_B_SPINE, PUF_B);
	buf (LOAD_SPINE, LOAD);

	/* verilator lint_off SPECIFYIGN */
	specify
		(CLK => CLK_SPINE) = (0.1657, 0.1437);
		(PUF_B => PUF_B_SPINE) = (0.1662, 0.1441);
		(LOAD => LOAD_SPINE) = (0.1663, 0.1441);
	endspecify
	/* verilator lint_on SPECIFYIGN */

endmodule
`endcelldefine
