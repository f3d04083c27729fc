`timescale 1ns/1ps
`celldefine
// Simulation model of jetsam_pufdff_1, a positive-edge D flip-flop with a PUF mode.
// While CLK and PUF_B are both low the slave is equalised, and after PUF_B rises it settles to a
// value set by device mismatch, so Q and Q_N are x from equalisation until the next rising CLK.
// An x on CLK or PUF_B gives x wherever it could change the slave.
module jetsam_pufdff_1 (D, CLK, PUF_B, Q, Q_N);

	input D, CLK, PUF_B;
	output Q, Q_N;
	// the timing checks drive the notifier, which Verilator does not see
	/* verilator lint_off UNDRIVEN */
	reg notifier;
	/* verilator lint_on UNDRIVEN */
	wire delayed_D, delayed_CLK;

	// slave state and the input levels of the last run
	reg slave;
	reg clock_seen, puf_seen, notifier_seen;
	reg clock, puf;

`ifdef VERILATOR
	// Without x to start the input levels of the last run from, and with no edge fired for the
	// levels at time 0, they are taken from the inputs once time 0 has settled.
	initial begin
		#0;
		clock_seen = delayed_CLK;
		puf_seen = PUF_B;
		notifier_seen = notifier;
	end
`endif

	// The block runs on every edge of every input. It sets slave by non-blocking assignment, so a
	// chain of these flip-flops on one clock shifts by one bit an edge in Verilator as in Icarus,
	// and keeps the input levels by blocking assignment, so a second run in the same time step
	// sees them. Inputs that change together are handled in a fixed order (PUF_B, then CLK and
	// D, then the notifier), and the last assignment to slave in a run stands.
	/* verilator lint_off BLKSEQ */
	always @(posedge delayed_CLK or negedge delayed_CLK or posedge delayed_D or negedge delayed_D
			or posedge PUF_B or negedge PUF_B or posedge notifier or negedge notifier) begin
		clock = (delayed_CLK === 1'b1) ? 1'b1 : (delayed_CLK === 1'b0) ? 1'b0 : 1'bx;
		puf = (PUF_B === 1'b1) ? 1'b1 : (PUF_B === 1'b0) ? 1'b0 : 1'bx;

		// equaliser
		if (puf !== puf_seen && clock_seen !== 1'b1)
			slave <= 1'bx;

		// capture
		if (clock_seen === 1'b0 && clock === 1'b1)
			slave <= (delayed_D === 1'b1) ? 1'b1 : (delayed_D === 1'b0) ? 1'b0 : 1'bx;
		else if ((clock === 1'bx || (clock_seen === 1'bx && clock === 1'b1)) && delayed_D !== slave)
			slave <= 1'bx;

		// clock falls, PUF_B not high
		if (clock !== clock_seen && clock_seen !== 1'b0 && clock !== 1'b1 && puf !== 1'b1)
			slave <= 1'bx;

		// timing violation
		if (notifier !== notifier_seen)
			slave <= 1'bx;

		clock_seen = clock;
		puf_seen = puf;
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
		(posedge CLK => (Q +: D)) = (0.7162, 0.6343);
		(posedge CLK => (Q_N -: D)) = (0.4132, 0.3878);
		$setuphold (posedge CLK, posedge D, -0.0100, 0.0312, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0238, -0.0100, notifier,,, delayed_CLK, delayed_D);
		$width (posedge CLK, 0.2635, 0, notifier);
		$width (negedge CLK, 0.1222, 0, notifier);
	endspecify
	/* verilator lint_on SPECIFYIGN */
`endif

endmodule
`endcelldefine
