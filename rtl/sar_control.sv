// -----------------------------------------------------------------------------
// sar_control.sv  SAR sequencer, power-down and wake control
// -----------------------------------------------------------------------------

module sar_control #(
  parameter int unsigned WAKE_CYCLES  = 16,
  parameter int unsigned START_CYCLES = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       comp_p,
  input  logic       comp_n,
  output logic       sample,
  output logic       comp_clk,
  output logic [6:0] plate_up,
  output logic [6:0] plate_down,
  output logic       vcm_pd,
  output logic       wake,
  output logic [7:0] dout,
  output logic       valid
);

  typedef enum logic [1:0] {SLEEP, WAKEUP, RUN} phase_t;

  // Two synchroniser stages and the first WAKEUP edge sit between the clock
  // edge at which pd falls and the first WAKEUP cycle.
  localparam int unsigned WAKE_LAST = START_CYCLES - 4;

  // ---------------------------------------------------------------------------
  // Reset and power-down synchronisers
  // ---------------------------------------------------------------------------
  // Reset is the powered-down state, synchroniser included, so leaving reset
  // with pd low always runs the whole wake-up sequence.
  logic reset_meta, reset_sync_n;
  logic pd_meta, pd_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= pd;
      pd_sync <= pd_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // Phase and cycle counter, rising edge
  // ---------------------------------------------------------------------------
  phase_t     phase;
  logic [4:0] count;
  logic       vcm_off;
  logic [7:0] result;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      phase   <= SLEEP;
      count   <= '0;
      vcm_off <= 1'b1;
      dout    <= '0;
      valid   <= 1'b0;
    end else begin
      valid   <= 1'b0;
      vcm_off <= pd_sync && phase == SLEEP;

      if (pd_sync) begin
        phase <= SLEEP;
        count <= '0;
      end else begin
        case (phase)
          SLEEP: begin
            phase <= WAKEUP;
            count <= '0;
          end

          WAKEUP: begin
            if (count == WAKE_LAST[4:0]) begin
              phase <= RUN;
              count <= '0;
            end else begin
              count <= count + 5'd1;
            end
          end

          default: begin
            count <= {1'b0, count[3:0] + 4'd1};
            if (count == 5'd15) begin
              dout  <= result;
              valid <= 1'b1;
            end
          end
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Decisions and plate moves, falling edge
  // ---------------------------------------------------------------------------
  logic       running;
  logic       track_end;
  logic       comp_enable;
  logic [6:0] up_reg, down_reg;

  assign running = phase == RUN && !pd_sync;

  // An unresolved comparator (both outputs low) is read as a 0 decision.
  logic decision;
  assign decision = comp_p && !comp_n;

  logic [2:0] bit_index;
  logic [2:0] plate_index;
  assign bit_index   = 3'd7 - count[2:0];
  assign plate_index = bit_index - 3'd1;

  always_ff @(negedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      track_end   <= 1'b0;
      comp_enable <= 1'b0;
      up_reg      <= '0;
      down_reg    <= '0;
      result      <= '0;
    end else if (!running) begin
      track_end   <= 1'b0;
      comp_enable <= 1'b0;
      up_reg      <= '0;
      down_reg    <= '0;
    end else begin
      track_end   <= count >= 5'd7;
      comp_enable <= count >= 5'd7 && count <= 5'd14;

      if (count == 5'd0) begin
        up_reg   <= '0;
        down_reg <= '0;
      end

      // Bit 7 is decided at cycle 8 and moves plate pair 6, and so on down.
      if (count >= 5'd8) begin
        result[bit_index] <= decision;
        if (count <= 5'd14) begin
          up_reg[plate_index]   <= !decision;
          down_reg[plate_index] <= decision;
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // Plates return to vcm at the rising edge of cycle 0, before the falling
  // edge clears their registers.
  logic plates_live;
  assign plates_live = running && count != 5'd0;

  assign sample     = !running || count == 5'd0 || !track_end;
  assign comp_clk   = clk && comp_enable && !pd_sync;
  assign plate_up   = up_reg & {7{plates_live}};
  assign plate_down = down_reg & {7{plates_live}};
  assign vcm_pd     = vcm_off && pd_sync;
  assign wake       = !pd_sync && (phase == SLEEP
                                   || (phase == WAKEUP && count < 5'(WAKE_CYCLES - 1)));

endmodule
