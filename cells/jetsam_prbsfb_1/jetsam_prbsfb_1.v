`timescale 1ns/1ps
`celldefine
// Simulation model of jetsam_prbsfb_1, the feedback of the macro's bit 0. Y is A xor B while
// PRBS is high and SIN while it is low; an x on PRBS gives x unless both choices agree.
module jetsam_prbsfb_1 (A, B, SIN, PRBS, Y);

	input A, B, SIN, PRBS;
	output Y;
	wire selected;

	assign selected = PRBS ? (A ^ B) : SIN;
	buf (Y, selected);

	/* verilator lint_off SPECIFYIGN */
	specify
		(A => Y) = (0.3225, 0.3159);
		(B => Y) = (0.3105, 0.3108);
		(SIN => Y) = (0.2126, 0.2049);
		(PRBS => Y) = (0.2591, 0.2430);
	endspecify
	/* verilator lint_on SPECIFYIGN */

endmodule
`endcelldefine
