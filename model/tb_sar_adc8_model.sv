// -----------------------------------------------------------------------------
// tb_sar_adc8_model.sv  Stimulus and code record for the model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sar_adc8_model;

  localparam real PERIOD      = 62.5;
  localparam real FIRST_EDGE  = 31.75;
  localparam real RESET_END   = 100.5;
  localparam real INPUT_STEP  = 1.0;
  localparam real COMMON_MODE = 0.6;
  localparam int  MAX_POINTS  = 4096;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd    = 1'b0;
  real        vin_p = COMMON_MODE;
  real        vin_n = COMMON_MODE;
  logic [7:0] dout;
  logic       valid;

  sar_adc8_model #(
`include "model_parameters.svh"
  ) dut (.*);

  // ---------------------------------------------------------------------------
  // Stimulus file
  // ---------------------------------------------------------------------------
  // sine AMPLITUDE FREQUENCY PHASE   differential peak (V), Hz, rad
  // pwl COUNT, then COUNT lines of TIME DIFFERENTIAL (s, V)
  // conversions COUNT                codes to record before the run ends
  string  kind;
  logic   is_sine = 1'b0;
  integer segment = 1;
  real    amplitude, frequency, phase;
  real    pwl_time [MAX_POINTS];
  real    pwl_level [MAX_POINTS];
  integer points      = 0;
  integer conversions = 0;

  task automatic read_stimulus();
    integer file, status, count;
    real    time_s, level;
    string  word;
    file = $fopen("stimulus.txt", "r");
    if (file == 0) $fatal(1, "stimulus.txt: cannot open");

    status = $fscanf(file, "%s", kind);
    if (kind == "sine") begin
      is_sine = 1'b1;
      status = $fscanf(file, "%f %f %f", amplitude, frequency, phase);
      if (status != 3) $fatal(1, "stimulus.txt: sine needs amplitude, frequency and phase");
    end else if (kind == "pwl") begin
      status = $fscanf(file, "%d", points);
      if (status != 1 || points < 1 || points > MAX_POINTS)
        $fatal(1, "stimulus.txt: pwl needs 1 to %0d points", MAX_POINTS);
      for (int k = 0; k < points; k++) begin
        status = $fscanf(file, "%f %f", time_s, level);
        if (status != 2) $fatal(1, "stimulus.txt: pwl point %0d unreadable", k);
        pwl_time[k]  = time_s;
        pwl_level[k] = level;
        if (k > 0 && pwl_time[k] <= pwl_time[k - 1])
          $fatal(1, "stimulus.txt: pwl time does not increase at point %0d", k);
      end
    end else begin
      $fatal(1, "stimulus.txt: unknown stimulus '%s'", kind);
    end

    status = $fscanf(file, "%s %d", word, count);
    if (status != 2 || word != "conversions" || count < 1)
      $fatal(1, "stimulus.txt: no conversion count");
    conversions = count;
    $fclose(file);
  endtask

  // Time only moves forward, so the PWL segment is searched from the last one.
  function automatic real differential(input real seconds);
    if (is_sine)
      return amplitude * $sin(2.0 * 3.141592653589793 * frequency * seconds + phase);
    if (seconds <= pwl_time[0]) return pwl_level[0];
    if (seconds >= pwl_time[points - 1]) return pwl_level[points - 1];
    while (segment > 1 && seconds < pwl_time[segment - 1]) segment--;
    while (seconds > pwl_time[segment]) segment++;
    return pwl_level[segment - 1] + (pwl_level[segment] - pwl_level[segment - 1])
           * (seconds - pwl_time[segment - 1]) / (pwl_time[segment] - pwl_time[segment - 1]);
  endfunction

  // ---------------------------------------------------------------------------
  // Clock, reset and input
  // ---------------------------------------------------------------------------
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial #(RESET_END) rst_n = 1'b1;

  real level;

  initial begin
    read_stimulus();
    forever begin
      level = differential($realtime * 1e-9);
      vin_p = COMMON_MODE + level / 2;
      vin_n = COMMON_MODE - level / 2;
      #(INPUT_STEP);
    end
  end

  // ---------------------------------------------------------------------------
  // Code record
  // ---------------------------------------------------------------------------
  // Conversion k is sampled at the k-th falling edge of sample and published
  // at the k-th valid. Its residual is the differential top-plate voltage as
  // the eighth comparison, the LSB decision, starts.
  real    sampled_time [$];
  real    sampled_input [$];
  real    residual [$];
  integer comparisons = 0;
  integer record;
  integer written = 0;

  always @(negedge dut.sample) begin
    sampled_time.push_back($realtime * 1e-9);
    sampled_input.push_back(differential($realtime * 1e-9));
    comparisons = 0;
  end

  always @(posedge dut.comp_clk) begin
    comparisons++;
    if (comparisons == 8) residual.push_back(dut.top_p - dut.top_n);
  end

  initial begin
    record = $fopen("model_codes.txt", "w");
    $fwrite(record, "sample_s input_v code residual_v\n");
  end

  always @(posedge valid) begin
    #1;
    if (sampled_time.size() == 0) $fatal(1, "code published with no sampling edge");
    if (residual.size() == 0) $fatal(1, "code published with no LSB comparison");
    $fwrite(record, "%.12e %.9e %0d %.9e\n", sampled_time.pop_front(), sampled_input.pop_front(),
            dout, residual.pop_front());
    written++;
    if (written == conversions) begin
      $fclose(record);
      $finish;
    end
  end

endmodule
