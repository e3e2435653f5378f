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

  // comp_p alone is a 1 decision and comp_n alone a 0; an unresolved
  // comparator (both outputs low) leaves the plate pair at vcm and reads as a
  // 0 for the LSB.
  logic decided_one, decided_zero;
  assign decided_one  = comp_p && !comp_n;
  assign decided_zero = comp_n && !comp_p;

  logic [2:0] plate_index;
  assign plate_index = 3'd6 - count[2:0];

  // The plate pair is the capture of its decision, and the code is counted
  // from the pairs as they stand before the LSB, so the code always agrees
  // with the charge on the array. A pair left at vcm, where its two
  // flip-flops disagree on an output that moved inside the capture window,
  // adds nothing: code = 127 + LSB + sum over k of (down - up) 2^k.
  logic [7:0] settled_code;

  always_comb begin
    settled_code = 8'd127;
    for (int k = 0; k < 7; k++)
      settled_code = settled_code + ({7'd0, plate_down[k]} << k) - ({7'd0, plate_up[k]} << k);
  end

  always_ff @(negedge conversion_clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      sample      <= 1'b1;
      comp_enable <= 1'b0;
      plate_up    <= '0;
      plate_down  <= '0;
      plates_idle <= 1'b1;
      result      <= '0;
    end else if (!running) begin
      sample      <= 1'b1;
      comp_enable <= 1'b0;
      plate_up    <= '0;
      plate_down  <= '0;
      plates_idle <= 1'b1;
    end else begin
      plates_idle <= 1'b0;
      sample      <= count < 5'd7 || count == 5'd15;
      comp_enable <= count >= 5'd7 && count <= 5'd14;

      // Bit 7 is decided at cycle 8 and moves plate pair 6, and so on down;
      // the LSB at cycle 15 returns every pair.
      if (count == 5'd15) begin
        result     <= settled_code + {7'd0, decided_one};
        plate_up   <= '0;
        plate_down <= '0;
      end else if (count >= 5'd8) begin
        plate_up[plate_index]   <= decided_zero;
        plate_down[plate_index] <= decided_one;
      end
    end
  end

endmodule
