`timescale 1ns/1ps
// Control FSM of the PUF block. A read command lets exactly eight edges through to the register
// and shifts its word out on dout with dout_valid, the bit nearest the output first. A PUF
// command keeps the register clock off, holds puf_b low for puf_cycles cycles (at least one),
// gives the slaves one cycle with puf_b high to resolve and then reads out in the same way.
module jetsam_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmd_read,
    input  logic       cmd_puf,
    input  logic [3:0] puf_cycles,
    output logic       busy,
    output logic       dout,
    output logic       dout_valid,
    output logic       reg_clk_en,
    output logic       reg_d,
    input  logic       reg_q,
    output logic       puf_b
);

  typedef enum logic [1:0] {
    IDLE,
    EQUALISE,
    SETTLE,
    READ
  } state_t;

  state_t     state;
  logic [3:0] count;
  logic       equalise;

  assign busy = state != IDLE;

  // The register's D only matters on its clock edges, which come only during a readout, so the
  // last Q is fed back all the time. The eight edges of a readout then rotate the word once
  // round, and the readout leaves the stored word as it was.
  assign reg_d = reg_q;

  // puf_b comes straight from a flop through one inverter, because a glitch on it while the
  // register clock is low would equalise every slave. The flop is active high so that the
  // reset drives puf_b high.
  assign puf_b = ~equalise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      equalise   <= 1'b0;
      reg_clk_en <= 1'b0;
      dout       <= 1'b0;
      dout_valid <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (cmd_puf) begin
            state    <= EQUALISE;
            equalise <= 1'b1;
            count    <= (puf_cycles == 4'd0) ? 4'd0 : puf_cycles - 4'd1;
          end else if (cmd_read) begin
            state      <= READ;
            reg_clk_en <= 1'b1;
            count      <= '0;
          end

        // puf_b low, register clock off
        EQUALISE:
          if (count == 4'd0) begin
            state    <= SETTLE;
            equalise <= 1'b0;
          end else begin
            count <= count - 4'd1;
          end

        // puf_b high, slaves resolve
        SETTLE: begin
          state      <= READ;
          reg_clk_en <= 1'b1;
          count      <= '0;
        end

        // The clock gate latches the enable while the clock is low, so the register is clocked
        // on the eight edges from the one after the enable is set to the one that clears it
        // (count 0 to 7). Each of them also samples the last Q before it shifts; the ninth edge
        // ends the readout.
        READ:
          if (count == 4'd8) begin
            state      <= IDLE;
            dout_valid <= 1'b0;
          end else begin
            dout       <= reg_q;
            dout_valid <= 1'b1;
            count      <= count + 4'd1;
            if (count == 4'd7)
              reg_clk_en <= 1'b0;
          end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
