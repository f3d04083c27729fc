`timescale 1ns/1ps
// PUF block: the control FSM and a register of eight jetsam_pufdff_1 bits, chained Q to D, whose
// last Q goes back to the FSM. The register clock is the block clock through the kit's
// latch-based clock gate, ANDed with a flop that the asynchronous reset clears and that is set
// on the first falling clock edge after reset, so no edge can reach the register between
// power-on and the first readout, whatever the gate's latch holds when the supply comes up.
// Beside it a register of eight jetsam_dff_1, the conventional baseline, shifts the same bits on
// the same clock to dout_twin, so the baseline is placed and routed next to the symmetric cell.
// The twin register takes its input through jetsam_prbsfb_1 with PRBS held low, and PUF_B
// reaches the register through a buffer of jetsam_spinedrv_4, so that every slice is placed and
// routed in the block. The rest of the twin register comes with the macro.
module jetsam_block (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmd_read,
    input  logic       cmd_puf,
    input  logic [3:0] puf_cycles,
    output logic       busy,
    output logic       dout,
    output logic       dout_valid,
    output logic       dout_twin
);

  logic       reg_clk_en;
  logic       reg_d;
  logic       reg_q;
  logic       puf_b;
  logic       gated_clk;
  logic       clock_armed;
  logic       reg_clk;
  logic [7:0] q;
  logic [7:0] twin_q;
  logic       twin_d;
  logic       puf_b_spine;

  jetsam_ctrl u_ctrl (
      .clk       (clk),
      .rst_n     (rst_n),
      .cmd_read  (cmd_read),
      .cmd_puf   (cmd_puf),
      .puf_cycles(puf_cycles),
      .busy      (busy),
      .dout      (dout),
      .dout_valid(dout_valid),
      .reg_clk_en(reg_clk_en),
      .reg_d     (reg_d),
      .reg_q     (reg_q),
      .puf_b     (puf_b)
  );

  // register clock
  sg13g2_slgcp_1 u_clock_gate (
      .CLK (clk),
      .GATE(reg_clk_en),
      .SCE (1'b0),
      .GCLK(gated_clk)
  );

  // The arming flop changes only on a falling edge, while the gate's output is low, so it cannot
  // cut a pulse; only the reset can, by clearing it at once.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      clock_armed <= 1'b0;
    else
      clock_armed <= 1'b1;
  end

  sg13g2_and2_1 u_clock_and (
      .A(gated_clk),
      .B(clock_armed),
      .X(reg_clk)
  );

  // PUF_B buffer; the clock and load buffers are unused and held low
  /* verilator lint_off PINCONNECTEMPTY */
  jetsam_spinedrv_4 u_spine (
      .CLK        (1'b0),
      .PUF_B      (puf_b),
      .LOAD       (1'b0),
      .CLK_SPINE  (),
      .PUF_B_SPINE(puf_b_spine),
      .LOAD_SPINE ()
  );

  // register, bit 7 nearest the output, Q_N left open
  jetsam_pufdff_1 u_bit0 (.D(reg_d), .CLK(reg_clk), .PUF_B(puf_b_spine), .Q(q[0]), .Q_N());
  jetsam_pufdff_1 u_bit1 (.D(q[0]),  .CLK(reg_clk), .PUF_B(puf_b_spine), .Q(q[1]), .Q_N());
  jetsam_pufdff_1 u_bit2 (.D(q[1]),  .CLK(reg_clk), .PUF_B(puf_b_spine), .Q(q[2]), .Q_N());
  jetsam_pufdff_1 u_bit3 (.D(q[2]),  .CLK(reg_clk), .PUF_B(puf_b_spine), .Q(q[3]), .Q_N());
  jetsam_pufdff_1 u_bit4 (.D(q[3]),  .CLK(reg_clk), .PUF_B(puf_b_spine), .Q(q[4]), .Q_N());
  jetsam_pufdff_1 u_bit5 (.D(q[4]),  .CLK(reg_clk), .PUF_B(puf_b_spine), .Q(q[5]), .Q_N());
  jetsam_pufdff_1 u_bit6 (.D(q[5]),  .CLK(reg_clk), .PUF_B(puf_b_spine), .Q(q[6]), .Q_N());
  jetsam_pufdff_1 u_bit7 (.D(q[6]),  .CLK(reg_clk), .PUF_B(puf_b_spine), .Q(q[7]), .Q_N());

  // twin register of the baseline flip-flop, from the same D: with PRBS low the feedback passes SIN
  jetsam_prbsfb_1 u_twin_feedback (.A(twin_q[5]), .B(twin_q[6]), .SIN(reg_d), .PRBS(1'b0), .Y(twin_d));
  jetsam_dff_1 u_twin0 (.D(twin_d),    .CLK(reg_clk), .Q(twin_q[0]), .Q_N());
  jetsam_dff_1 u_twin1 (.D(twin_q[0]), .CLK(reg_clk), .Q(twin_q[1]), .Q_N());
  jetsam_dff_1 u_twin2 (.D(twin_q[1]), .CLK(reg_clk), .Q(twin_q[2]), .Q_N());
  jetsam_dff_1 u_twin3 (.D(twin_q[2]), .CLK(reg_clk), .Q(twin_q[3]), .Q_N());
  jetsam_dff_1 u_twin4 (.D(twin_q[3]), .CLK(reg_clk), .Q(twin_q[4]), .Q_N());
  jetsam_dff_1 u_twin5 (.D(twin_q[4]), .CLK(reg_clk), .Q(twin_q[5]), .Q_N());
  jetsam_dff_1 u_twin6 (.D(twin_q[5]), .CLK(reg_clk), .Q(twin_q[6]), .Q_N());
  jetsam_dff_1 u_twin7 (.D(twin_q[6]), .CLK(reg_clk), .Q(twin_q[7]), .Q_N());
  /* verilator lint_on PINCONNECTEMPTY */

  assign reg_q = q[7];
  assign dout_twin = twin_q[7];

endmodule
