`timescale 1ns/1ps
`celldefine
// Simulation model of jetsam_dff_1, the conventional positive-edge D flip-flop that
// jetsam_pufdff_1 is compared with. Q takes D on a rising CLK and Q_N is its complement.
// An x on CLK gives x wherever it could change the slave.
module jetsam_dff_1 (D, CLK, Q, Q_N);

	input D, CLK;
	output Q, Q_N;
	// the timing checks drive the notifier, which Verilator does not see
	/* verilator lint_off UNDRIVEN */
	reg notifier;
	/* verilator lint_on UNDRIVEN */
	wire delayed_D, delayed_CLK;

	// slave state and the input levels of the last run
	reg slave;
	reg clock_seen, notifier_seen;
	reg clock;

`ifdef VERILATOR
	// Without x to start the input levels of the last run from, and with no edge fired for the
	// levels at time 0, they are taken from the inputs once time 0 has settled.
	initial begin
		#0;
		clock_seen = delayed_CLK;
		notifier_seen = notifier;
	end
`endif

	// The block runs on every edge of every input. It sets slave by non-blocking assignment, to
	// keep a chain of these flip-flops on one clock from racing, and keeps the input levels by
	// blocking assignment, so a second run in the same time step sees them. A timing violation
	// is handled after the clock, so its x stands.
	/* verilator lint_off BLKSEQ */
	always @(posedge delayed_CLK or negedge delayed_CLK or posedge delayed_D or negedge delayed_D
			or posedge notifier or negedge notifier) begin
		clock = (delayed_CLK === 1'b1) ? 1'b1 : (delayed_CLK === 1'b0) ? 1'b0 : 1'bx;

		// capture
		if (clock_seen === 1'b0 && clock === 1'b1)
			slave <= (delayed_D === 1'b1) ? 1'b1 : (delayed_D === 1'b0) ? 1'b0 : 1'bx;
		else if ((clock === 1'bx || (clock_seen === 1'bx && clock === 1'b1)) && delayed_D !== slave)
			slave <= 1'bx;

		// timing violation
		if (notifier !== notifier_seen)
			slave <= 1'bx;

		clock_seen = clock;
		notifier_seen = notifier;
	end
	/* verilator lint_on BLKSEQ */

	buf (Q, slave);
	not (Q_N, slave);

`ifdef YOSYS
	// Yosys parses neither the polarity -: nor the empty arguments of $setuphold, and it drops
	// specify blocks in any case, so it gets the delayed signals as plain copies instead.
	assign delayed_CLK = CLK;
	assign delayed_D = D;
`else
	/* verilator lint_off SPECIFYIGN */
	specify
		// numbers written by char/specify.py from the typical Liberty, lib/jetsam_typ_1p20V_25C.lib
		(posedge CLK => (Q +: D)) = (0.4101, 0.4048);
		(posedge CLK => (Q_N -: D)) = (0.3354, 0.3195);
		$setuphold (posedge CLK, posedge D, -0.0100, 0.0325, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0187, -0.0063, notifier,,, delayed_CLK, delayed_D);
		$width (posedge CLK, 0.1422, 0, notifier);
		$width (negedge CLK, 0.1060, 0, notifier);
	endspecify
	/* verilator lint_on SPECIFYIGN */
`endif

endmodule
`endcelldefine
