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
  // Reset and power-down synchronisers, free clock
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
  // Clock gates
  // ---------------------------------------------------------------------------
  // The conversion clock runs until the edge after pd_sync rises, which puts
  // the sequencer to sleep and clears valid, and restarts once pd_sync falls.
  phase_t phase;
  logic   conversion_enable;
  logic   conversion_clk;
  logic   comp_enable;

  assign conversion_enable = !pd_sync || phase != SLEEP;

  sar_clock_gate conversion_gate (
    .clk       (clk),
    .enable    (conversion_enable),
    .gated_clk (conversion_clk)
  );

  // comp_enable changes on falling edges, while the gate's latch is open
  sar_clock_gate comparator_gate (
    .clk       (clk),
    .enable    (comp_enable),
    .gated_clk (comp_clk)
  );

  // ---------------------------------------------------------------------------
  // Phase and cycle counter, rising edge
  // ---------------------------------------------------------------------------
  logic [4:0] count;
  logic [7:0] result;

  always_ff @(posedge conversion_clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      phase <= SLEEP;
      count <= '0;
      dout  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;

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
  // Buffer controls, free clock
  // ---------------------------------------------------------------------------
  // vcm is pulled low on the first edge after the plates have returned to vcm.
  // It follows a falling-edge flag rather than the phase, so it still rises
  // within 4 edges of pd when the synchroniser catches pd one edge late.
  logic plates_idle;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      vcm_pd <= 1'b1;
      wake   <= 1'b0;
    end else begin
      vcm_pd <= pd_sync && plates_idle;
      wake   <= !pd_sync && (phase == SLEEP
                             || (phase == WAKEUP && count < 5'(WAKE_CYCLES - 1)));
    end
  end

  // ---------------------------------------------------------------------------
  // Sampling, decisions and plate moves, falling edge
  // ---------------------------------------------------------------------------
  // Tracking runs from the falling edge of cycle 15 to that of cycle 7. The LSB
  // is captured on the same edge that closes the sampling switches and returns
  // the plates, as every other bit is, because the comparator's output latch
  // holds the decision while the comparator resets.
  logic running;
  assign running = phase == RUN && !pd_sync;

  // An unresolved comparator (both outputs low) is read as a 0 decision.
  logic decision;
  assign decision = comp_p && !comp_n;

  logic [2:0] bit_index;
  logic [2:0] plate_index;
  assign bit_index   = 3'd7 - count[2:0];
  assign plate_index = bit_index - 3'd1;

  // Each decision is captured by one flip-flop, its result bit, and plate
  // pair k follows result bit k + 1 once plate_move[k] is set on the same
  // edge. Separate captures of one comparator output that moves inside the
  // capture window could disagree and leave the plates off the code.
  logic [6:0] plate_move;

  always_ff @(negedge conversion_clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      sample      <= 1'b1;
      comp_enable <= 1'b0;
      plate_move  <= '0;
      plates_idle <= 1'b1;
      result      <= '0;
    end else if (!running) begin
      sample      <= 1'b1;
      comp_enable <= 1'b0;
      plate_move  <= '0;
      plates_idle <= 1'b1;
    end else begin
      plates_idle <= 1'b0;
      sample      <= count < 5'd7 || count == 5'd15;
      comp_enable <= count >= 5'd7 && count <= 5'd14;

      // Bit 7 is decided at cycle 8 and moves plate pair 6, and so on down.
      if (count >= 5'd8) begin
        result[bit_index] <= decision;
        if (count == 5'd15)
          plate_move <= '0;
        else
          plate_move[plate_index] <= 1'b1;
      end
    end
  end

  // The controls of a pair can pulse for the skew between plate_move and its
  // result bit on the edge that sets both. The driver turns a rail switch on
  // only after its vcm gate has opened, several gate delays later, so such a
  // pulse moves no plate.
  assign plate_up   = plate_move & ~result[7:1];
  assign plate_down = plate_move &  result[7:1];

endmodule
