`timescale 1ns/1ps
`celldefine
// Simulation model of jetsam_scanmux_1, the load mux in front of each flip-flop of the macro.
// Y follows PD while LOAD is high and SI while it is low; an x on LOAD gives x unless SI and PD
// agree.
module jetsam_scanmux_1 (SI, PD, LOAD, Y);

	input SI, PD, LOAD;
	output Y;
	wire selected;

	assign selected = LOAD ? PD : SI;
	buf (Y, selected);

	/* verilator lint_off SPECIFYIGN */
	specify
		(SI => Y) = (0.2130, 0.2053);
		(PD => Y) = (0.2075, 0.2049);
		(LOAD => Y) = (0.2565, 0.2408);
	endspecify
	/* verilator lint_on SPECIFYIGN */

endmodule
`endcelldefine
