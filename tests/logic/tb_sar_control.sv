// -----------------------------------------------------------------------------
// tb_sar_control.sv  Self-checking sequence test of the SAR control
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sar_control;

  localparam real PERIOD = 62.5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  logic       comp_p = 1'b0;
  logic       comp_n = 1'b0;
  logic       sample, comp_clk, vcm_pd, wake, valid;
  logic [6:0] plate_up, plate_down;
  logic [7:0] dout;

  sar_control dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // ---------------------------------------------------------------------------
  // Ideal array and comparator
  // ---------------------------------------------------------------------------
  // The input is in LSB, differential. Each plate pair k moves the top-plate
  // difference by 2**k LSB, and the latch holds its decision through reset.
  real input_lsb = 0.0;

  function automatic real residue();
    real r;
    r = input_lsb;
    for (int k = 0; k < 7; k++)
      r = r - (real'(plate_down[k]) - real'(plate_up[k])) * real'(1 << k);
    return r;
  endfunction

  always @(posedge comp_clk) begin
    #2;
    comp_p = residue() > 0.0;
    comp_n = !comp_p;
  end

  function automatic int ideal_code(real x);
    int c;
    c = 128 + $floor(x);
    if (c < 0) c = 0;
    if (c > 255) c = 255;
    return c;
  endfunction

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  int   failures = 0;
  int   valid_count = 0;
  int   expected = -1;
  logic asleep_check = 1'b0;
  logic [7:0] held_code;
  time  last_valid = 0;

  task automatic fail(string what);
    failures++;
    $display("FAIL at %t: %s", $time, what);
  endtask

  always @(posedge clk) begin
    #1;
    if (valid) begin
      valid_count++;
      last_valid = $time;
      if (expected >= 0 && dout != expected[7:0])
        fail($sformatf("dout %0d published, expected %0d", dout, expected));
      if (asleep_check)
        fail("valid while powered down");
    end
    if (asleep_check && dout != held_code)
      fail("dout changed while powered down");
    if ((plate_up & plate_down) != 0)
      fail("plate pair commanded to both references");
  end

  // valid lasts exactly one clock period
  time valid_rise = 0;
  always @(posedge valid) valid_rise = $time;
  always @(negedge valid)
    if (valid_rise > 0 && ($time - valid_rise > PERIOD + 1 || $time - valid_rise < PERIOD - 1))
      fail("valid pulse not one period long");

  // comp_clk pulses are whole high phases, power-down included
  time comp_clk_rise = 0;
  always @(posedge comp_clk) comp_clk_rise = $time;
  always @(negedge comp_clk)
    if ($time - comp_clk_rise < PERIOD / 2 - 1)
      fail("comp_clk pulse shorter than half a period");

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic cycles(int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_valid(int limit, output logic seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(posedge clk);
      #1;
      seen = valid;
    end
  endtask

  // Sampling starts on the falling edge of cycle 15, half a cycle ahead of
  // cycle 0.
  task automatic wait_cycle_zero();
    @(posedge sample);
    @(posedge clk);
  endtask

  int start_edges;
  task automatic count_to_first_sample(output int edges);
    edges = 0;
    while (!(dut.phase == dut.RUN && dut.count == 0)) begin
      @(posedge clk);
      #1;
      edges++;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  logic seen;
  int   count_before;
  real  levels[5] = '{37.3, -0.5, 0.5, -200.0, 127.9};

  initial begin
    $timeformat(-9, 1, " ns", 12);

    // Leaving reset with pd low runs the whole wake-up sequence
    #100;
    pd = 1'b0;
    #7;
    rst_n = 1'b1;
    @(posedge clk);
    if (!wake && !dut.pd_sync) fail("no wake after reset");
    cycles(4);
    #1;
    if (!wake) fail("wake not asserted after reset release");
    if (sample !== 1'b1) fail("sampling switches open during wake-up");

    // Constant input, valid after every conversion
    input_lsb = 37.3;
    expected  = ideal_code(input_lsb);
    wait_valid(100, seen);
    if (!seen) fail("no valid after reset and wake-up");
    #1 count_before = valid_count;
    cycles(16 * 6);
    #2;
    if (valid_count - count_before != 6)
      fail($sformatf("%0d valid pulses in 6 conversions", valid_count - count_before));

    // Levels, each held for three conversions
    foreach (levels[i]) begin
      wait_cycle_zero();
      input_lsb = levels[i];
      expected  = -1;
      cycles(17);
      expected  = ideal_code(levels[i]);
      cycles(32);
    end

    // pd at every cycle position: nothing stale is published
    for (int position = 0; position < 16; position++) begin
      wait_cycle_zero();
      @(negedge clk);
      input_lsb = 10.5 + position;
      expected  = -1;
      cycles(17);
      expected  = ideal_code(input_lsb);
      wait_cycle_zero();
      #2;
      input_lsb = -20.5 - position;
      expected  = ideal_code(input_lsb);
      cycles(position);
      #1 pd = 1'b1;
      cycles(3);
      #1;
      if (!dut.pd_sync) fail("pd not synchronised within three edges");
      held_code    = dout;
      asleep_check = 1'b1;
      cycles(37);
      if (!vcm_pd) fail("buffer not powered down");
      if (comp_clk) fail("comparator clocked while powered down");
      if (plate_up != 0 || plate_down != 0) fail("plates off vcm while powered down");
      if (!sample) fail("sampling switches open while powered down");
      #1 pd = 1'b0;
      asleep_check = 1'b0;
      count_to_first_sample(start_edges);
      if (start_edges != 32)
        fail($sformatf("first cycle 0 %0d edges after pd fell, not 32", start_edges));
      wait_valid(17, seen);
      if (!seen) fail("no valid after the first conversion after wake-up");
    end

    // Reset in mid-conversion publishes nothing
    wait_cycle_zero();
    cycles(10);
    expected = -1;
    count_before = valid_count;
    #3 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    cycles(40);
    if (valid_count != count_before) fail("valid published after reset before a new conversion");

    $display("logic_failures = %0d", failures);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("FAIL: time-out");
    $display("logic_failures = %0d", failures + 1);
    $finish;
  end

endmodule
