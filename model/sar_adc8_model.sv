// -----------------------------------------------------------------------------
// sar_adc8_model.sv  Real-number model of the SAR converter
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Defaults are the typical corner, as the model_sine bench's block runs give
// it, so that a logic testbench can use the model without block runs. The
// hold defaults to no aperture and no injection, which keeps the static
// transfer within 0.05 LSB of ideal for such a testbench. The switch's
// charge gives 0.2 LSB of gain error at full scale at typical.
module sar_adc8_model #(
  // Reference and common mode (V)
  parameter real    VREF          = 1.2,
  parameter real    VCM           = 0.6,

  // Effective plate weights of each side (F): a plate's capacitance to its
  // own top plate less that of its partner plate, which moves the other way
  parameter real    CAP_P6        = 5.166e-12,
  parameter real    CAP_P5        = 2.583e-12,
  parameter real    CAP_P4        = 1.292e-12,
  parameter real    CAP_P3        = 6.461e-13,
  parameter real    CAP_P2        = 3.23e-13,
  parameter real    CAP_P1        = 1.615e-13,
  parameter real    CAP_P0        = 8.032e-14,
  parameter real    CAP_N6        = 5.166e-12,
  parameter real    CAP_N5        = 2.583e-12,
  parameter real    CAP_N4        = 1.292e-12,
  parameter real    CAP_N3        = 6.461e-13,
  parameter real    CAP_N2        = 3.23e-13,
  parameter real    CAP_N1        = 1.615e-13,
  parameter real    CAP_N0        = 8.029e-14,

  // Rest of each top plate's capacitance to nets that hold still (F), and
  // the coupling between the two top plates
  parameter real    PARASITIC_P   = 8.068e-14,
  parameter real    PARASITIC_N   = 8.081e-14,
  parameter real    COUPLING      = 1.094e-15,

  // Comparator: trip point of top_p - top_n, input-referred noise (V rms)
  parameter real    OFFSET        = 8.45e-06,
  parameter real    NOISE         = 0.0001155,
  parameter integer SEED          = 1,
  parameter real    DECISION_TIME = 4e-9,

  // Sampling switch: time constant of the tracking top plate (s),
  // tau(v) = TAU0 + TAU1 x + ... + TAU6 x^6 with x = v - VCM, source
  // resistance included
  parameter real    TAU0          = 1.197e-08,
  parameter real    TAU1          = 1.652e-09,
  parameter real    TAU2          = 9.45e-10,
  parameter real    TAU3          = 1.791e-08,
  parameter real    TAU4          = 4.741e-08,
  parameter real    TAU5          = -3.702e-08,
  parameter real    TAU6          = -1.191e-07,
  parameter real    TRACK_STEP    = 1e-9,

  // Hold: the control's sample edge reaches the switches DELAY later (s).
  // The top plate is held where it was an aperture after that,
  // APERTURE0 + APERTURE1 x + APERTURE2 x^2 (s), and the opening switch
  // leaves INJECTION_P0 (or _N0) + INJECTION1 x + ... + INJECTION4 x^4 (V)
  parameter real    DELAY         = 1.182e-09,
  parameter real    APERTURE0     = 0.0,
  parameter real    APERTURE1     = 0.0,
  parameter real    APERTURE2     = 0.0,
  parameter real    INJECTION_P0  = 0.0,
  parameter real    INJECTION_N0  = 0.0,
  parameter real    INJECTION1    = 0.0,
  parameter real    INJECTION2    = 0.0,
  parameter real    INJECTION3    = 0.0,
  parameter real    INJECTION4    = 0.0,

  // Temperature for the sampled kT/C noise (K)
  parameter real    TEMPERATURE   = 300.15
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  real        vin_p,
  input  real        vin_n,
  output logic [7:0] dout,
  output logic       valid
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real NS        = 1e-9;
  localparam real TAU_FLOOR = 1e-12;

  // ---------------------------------------------------------------------------
  // Control logic
  // ---------------------------------------------------------------------------
  logic       sample, comp_clk;
  logic       comp_p = 1'b0;
  logic       comp_n = 1'b1;
  logic [6:0] plate_up, plate_down;

  sar_control control (
    .clk        (clk),
    .rst_n      (rst_n),
    .pd         (pd),
    .comp_p     (comp_p),
    .comp_n     (comp_n),
    .sample     (sample),
    .comp_clk   (comp_clk),
    .plate_up   (plate_up),
    .plate_down (plate_down),
    .vcm_pd     (),
    .wake       (),
    .dout       (dout),
    .valid      (valid)
  );

  // ---------------------------------------------------------------------------
  // Array
  // ---------------------------------------------------------------------------
  real weight_p [7];
  real weight_n [7];
  real bottom_p [7];
  real bottom_n [7];
  real total_p, total_n;
  real top_p, top_n;

  initial begin
    weight_p = '{CAP_P0, CAP_P1, CAP_P2, CAP_P3, CAP_P4, CAP_P5, CAP_P6};
    weight_n = '{CAP_N0, CAP_N1, CAP_N2, CAP_N3, CAP_N4, CAP_N5, CAP_N6};
    total_p  = PARASITIC_P + COUPLING;
    total_n  = PARASITIC_N + COUPLING;
    for (int k = 0; k < 7; k++) begin
      total_p     += weight_p[k];
      total_n     += weight_n[k];
      bottom_p[k]  = VCM;
      bottom_n[k]  = VCM;
    end
    top_p = VCM;
    top_n = VCM;
  end

  // The driver decodes both controls high, like both low, to vcm. The
  // negative side takes the two controls swapped.
  function automatic real plate_level(input logic to_vrp, input logic to_vrn);
    if (to_vrp === 1'b1 && to_vrn !== 1'b1) return VREF;
    if (to_vrn === 1'b1 && to_vrp !== 1'b1) return 0.0;
    return VCM;
  endfunction

  // Charge on each top plate is conserved while its bottom plates move.
  // The two top plates are solved together through their coupling.
  task automatic redistribute();
    real charge_p, charge_n, level, determinant;
    charge_p = 0.0;
    charge_n = 0.0;
    for (int k = 0; k < 7; k++) begin
      level        = plate_level(plate_up[k], plate_down[k]);
      charge_p    += weight_p[k] * (level - bottom_p[k]);
      bottom_p[k]  = level;
      level        = plate_level(plate_down[k], plate_up[k]);
      charge_n    += weight_n[k] * (level - bottom_n[k]);
      bottom_n[k]  = level;
    end
    determinant = total_p * total_n - COUPLING * COUPLING;
    top_p += (total_n * charge_p + COUPLING * charge_n) / determinant;
    top_n += (total_p * charge_n + COUPLING * charge_p) / determinant;
  endtask

  always @(plate_up or plate_down) redistribute();

  // ---------------------------------------------------------------------------
  // Sampling switch
  // ---------------------------------------------------------------------------
  function automatic real switch_tau(input real level);
    real x, tau;
    x   = level - VCM;
    tau = TAU0 + x * (TAU1 + x * (TAU2 + x * (TAU3 + x * (TAU4 + x * (TAU5 + x * TAU6)))));
    return tau > TAU_FLOOR ? tau : TAU_FLOOR;
  endfunction

  // One step of C dv/dt = (u - v) / R(v), exact for an input that is linear
  // over the step and a time constant held at its start.
  function automatic real follow(input real level, input real from, input real to,
                                 input real step);
    real tau, slope;
    tau   = switch_tau(level);
    slope = (to - from) / step;
    return to - tau * slope + (level - from + tau * slope) * $exp(-step / tau);
  endfunction

  real track_time = 0.0;
  real last_p     = 0.0;
  real last_n     = 0.0;

  task automatic track();
    real now;
    now = $realtime * NS;
    if (now > track_time) begin
      top_p = follow(top_p, last_p, vin_p, now - track_time);
      top_n = follow(top_n, last_n, vin_n, now - track_time);
    end
    track_time = now;
    last_p     = vin_p;
    last_n     = vin_n;
  endtask

  always @(posedge sample) begin
    track_time = $realtime * NS;
    last_p     = vin_p;
    last_n     = vin_n;
    while (sample === 1'b1) begin
      #(TRACK_STEP / NS);
      if (sample === 1'b1) track();
    end
  end

  integer noise_seed = SEED;

  function automatic real gaussian(input real sigma);
    return $dist_normal(noise_seed, 0, $rtoi(sigma / NS + 0.5)) * NS;
  endfunction

  // Step of one top plate as its switch opens, from its own slope and level
  function automatic real hold_step(input real level, input real slope, input real offset);
    real x;
    x = level - VCM;
    return slope * (APERTURE0 + x * (APERTURE1 + x * APERTURE2))
           + offset + x * (INJECTION1 + x * (INJECTION2 + x * (INJECTION3 + x * INJECTION4)));
  endfunction

  // Hold, with kT/C noise
  always @(negedge sample) begin
    real slope_p, slope_n;
    #(DELAY / NS);
    track();
    slope_p = (vin_p - top_p) / switch_tau(top_p);
    slope_n = (vin_n - top_n) / switch_tau(top_n);
    top_p  += hold_step(top_p, slope_p, INJECTION_P0)
              + gaussian($sqrt(BOLTZMANN * TEMPERATURE / total_p));
    top_n  += hold_step(top_n, slope_n, INJECTION_N0)
              + gaussian($sqrt(BOLTZMANN * TEMPERATURE / total_n));
  end

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------
  // The output latch holds the decision through reset.
  always @(posedge comp_clk) begin
    real difference;
    difference = top_p - top_n - OFFSET + gaussian(NOISE);
    comp_p <= #(DECISION_TIME / NS) difference > 0.0;
    comp_n <= #(DECISION_TIME / NS) !(difference > 0.0);
  end

endmodule
