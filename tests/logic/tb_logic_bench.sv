// -----------------------------------------------------------------------------
// tb_logic_bench.sv  Self-checking bench of the control around the model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_logic_bench;

  localparam real PERIOD      = 62.5;
  localparam real LSB         = 2.4 / 256;
  localparam real COMMON_MODE = 0.6;

  // Every level sits at least this far from a code transition. The model at
  // its default parameters errs by far less (gain 0.02 LSB at full scale,
  // noise 0.013 LSB rms), so each code must equal the ideal one.
  localparam real MARGIN_LSB  = 0.1;

  logic       clk       = 1'b0;
  logic       clock_run = 1'b1;
  logic       rst_n     = 1'b0;
  logic       pd        = 1'b0;
  real        vin_p     = COMMON_MODE;
  real        vin_n     = COMMON_MODE;
  logic [7:0] dout;
  logic       valid;

  sar_adc8_model dut (.*);

  // The clock stops low once clock_run is cleared after a falling edge.
  always begin
    #(PERIOD / 2);
    if (clock_run) clk = !clk;
  end

  // ---------------------------------------------------------------------------
  // Input and ideal code
  // ---------------------------------------------------------------------------
  real input_lsb = 0.0;

  task automatic apply(input real lsb);
    input_lsb = lsb;
    vin_p     = COMMON_MODE + lsb * LSB / 2;
    vin_n     = COMMON_MODE - lsb * LSB / 2;
  endtask

  function automatic int ideal_code(input real lsb);
    int code;
    code = 128 + $rtoi($floor(lsb));
    if (code < 0)   code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  int   failures     = 0;
  int   publications = 0;
  logic asleep       = 1'b0;
  logic fresh        = 1'b0;
  real  sampled_lsb  = 0.0;
  real  valid_rise   = 0.0;
  real  plates_home  = 0.0;
  real  buffer_off   = 0.0;
  logic flipped      = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t: %s", $time, what);
  endtask

  // Each published code belongs to the last sampling edge, which no earlier
  // publication may have used.
  always @(negedge dut.sample) begin
    sampled_lsb = input_lsb;
    fresh       = 1'b1;
  end

  always @(posedge valid) begin
    int expected;
    valid_rise = $realtime;
    #1;
    publications++;
    expected = ideal_code(sampled_lsb);
    if (asleep)
      fail("valid while powered down");
    if (!fresh)
      fail("code published without a new sampling edge");
    fresh = 1'b0;
    // A decision flipped at its capturing edge may cost one code.
    if (flipped ? (dout > expected + 1 || dout + 1 < expected) : dout !== expected[7:0])
      fail($sformatf("dout %0d published for %.2f LSB, ideal %0d", dout, sampled_lsb, expected));
  end

  always @(negedge valid)
    if (valid_rise > 0.0
        && ($realtime - valid_rise > PERIOD + 0.1 || $realtime - valid_rise < PERIOD - 0.1))
      fail("valid pulse not one period long");

  always @(dout)
    if (asleep) fail("dout changed while powered down");

  always @(posedge dut.comp_clk)
    if (asleep) fail("comparator clocked while powered down");

  always @(dut.plate_up or dut.plate_down)
    if (dut.plate_up === 7'd0 && dut.plate_down === 7'd0) plates_home = $realtime;

  // rst_n moves every control at once, so the order is checked for pd alone.
  always @(posedge dut.control.vcm_pd) begin
    buffer_off = $realtime;
    if (rst_n === 1'b1 && (dut.plate_up !== 7'd0 || dut.plate_down !== 7'd0))
      fail("vcm pulled low with plates off vcm");
  end

  // ---------------------------------------------------------------------------
  // Conversion edges
  // ---------------------------------------------------------------------------
  // cycle is the conversion cycle whose rising edge came last, or -1 outside
  // a conversion. Sample must fall 7.5 periods after cycle 0 rises, comp_clk
  // rise only on cycles 8 to 15 with sample low, and a plate leave vcm only
  // on the falling edges of cycles 8 to 14.
  localparam logic [1:0] RUN = 2'd2;

  int         cycle       = -1;
  real        cycle0_rise = 0.0;
  real        last_fall   = 0.0;
  logic [6:0] last_up     = '0;
  logic [6:0] last_down   = '0;

  always @(posedge clk) begin
    #0.5;
    cycle = dut.control.phase == RUN ? int'(dut.control.count) : -1;
    if (cycle == 0) cycle0_rise = $realtime - 0.5;
  end

  always @(negedge clk) last_fall = $realtime;

  always @(negedge dut.sample)
    if ($realtime - cycle0_rise < 7.5 * PERIOD - 0.1 || $realtime - cycle0_rise > 7.5 * PERIOD + 0.1)
      fail($sformatf("sample fell %.2f ns after cycle 0", $realtime - cycle0_rise));

  // Edges out of unknown before reset are not clock edges.
  always @(posedge dut.comp_clk)
    if (rst_n === 1'b1 && dut.comp_clk === 1'b1) begin
      if (dut.sample !== 1'b0) fail("comparator clocked with the switches closed");
      #0.5;
      if (cycle < 8 || cycle > 15) fail($sformatf("comparator clocked in cycle %0d", cycle));
    end

  always @(dut.plate_up or dut.plate_down) begin
    logic [6:0] left;
    left = (dut.plate_up & ~last_up) | (dut.plate_down & ~last_down);
    if (left != 0 && (clk !== 1'b0 || $realtime - last_fall > 0.1 || cycle < 8 || cycle > 14))
      fail($sformatf("plate left vcm at %s in cycle %0d",
                     clk === 1'b0 && $realtime - last_fall <= 0.1 ? "a falling edge" : "no falling edge",
                     cycle));
    if ((last_up & ~dut.plate_up | last_down & ~dut.plate_down) != 0
        && rst_n === 1'b1 && (clk !== 1'b0 || $realtime - last_fall > 0.1))
      fail("plate returned to vcm off a falling edge");
    last_up   = dut.plate_up;
    last_down = dut.plate_down;
  end

  // The plates of a conversion, read in cycle 15, must account for the code
  // that it publishes: code = 127 + LSB + sum over k of (down - up) 2^k.
  logic [6:0] plates_up_15, plates_down_15;
  logic       plates_read    = 1'b0;
  int         plates_checked = 0;

  always @(posedge clk) begin
    #0.6;
    if (cycle == 15) begin
      plates_up_15   = dut.plate_up;
      plates_down_15 = dut.plate_down;
      plates_read    = 1'b1;
    end
  end

  always @(posedge valid) begin
    #1;
    if (!plates_read)
      fail("code published without plates read in cycle 15");
    else begin
      int counted;
      counted = 127;
      for (int k = 0; k < 7; k++)
        counted += (int'(plates_down_15[k]) - int'(plates_up_15[k])) << k;
      if (int'(dout) - counted < 0 || int'(dout) - counted > 1)
        fail($sformatf("plates up %b down %b for code %0d", plates_up_15, plates_down_15, dout));
    end
    plates_read = 1'b0;
    plates_checked++;
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Returns 1 ns after the rising edge of cycle 0, where valid rises.
  task automatic cycle_zero();
    @(posedge valid);
    #1;
  endtask

  // Rising edges from now until valid rises, up to a limit
  task automatic edges_to_valid(input int limit, output int edges);
    edges = 0;
    while (edges < limit) begin
      @(posedge clk);
      edges++;
      #1;
      if (valid) return;
    end
    edges = -1;
  endtask

  // Powered-down state, once the sequence has finished
  task automatic check_asleep(input string when);
    if (dut.control.vcm_pd !== 1'b1) fail({"buffer not powered down ", when});
    if (dut.control.wake !== 1'b0)   fail({"wake high while powered down ", when});
    if (dut.sample !== 1'b1)         fail({"sampling switches open ", when});
    if (dut.comp_clk !== 1'b0)       fail({"comparator clock high ", when});
    if (dut.plate_up !== 7'd0 || dut.plate_down !== 7'd0)
      fail({"plates off vcm ", when});
    if (plates_home > buffer_off)
      fail({"plates returned after vcm was pulled low ", when});
  endtask

  // pd falls 1 ns after a rising edge. Cycle 0 of the first conversion is 32
  // edges later and its code is published at the next cycle 0, 48 edges
  // after release, with wake high for 16 periods from the third edge.
  real released;
  real wake_rise, wake_fall;

  always @(posedge dut.control.wake) wake_rise = $realtime;
  always @(negedge dut.control.wake) wake_fall = $realtime;

  task automatic release_and_check(input real lsb, input string when);
    int edges;
    apply(lsb);
    @(posedge clk);
    #1;
    released = $realtime;
    asleep   = 1'b0;
    pd       = 1'b0;
    edges_to_valid(60, edges);
    if (edges != 48)
      fail($sformatf("first code %0d edges after pd fell, not 48, %s", edges, when));
    if (wake_rise - released < 3 * PERIOD - 1.1 || wake_rise - released > 3 * PERIOD - 0.9
        || wake_fall - wake_rise < 16 * PERIOD - 0.1 || wake_fall - wake_rise > 16 * PERIOD + 0.1)
      fail($sformatf("wake from %.2f ns after release for %.2f ns, %s",
                     wake_rise - released, wake_fall - wake_rise, when));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  int  codes[27] = '{0, 1, 2, 3, 10, 31, 52, 63, 64, 73, 94, 115, 126, 127,
                     128, 129, 140, 161, 182, 191, 192, 203, 224, 245, 253, 254, 255};
  real offsets[3] = '{-0.5 + MARGIN_LSB, 0.0, 0.5 - MARGIN_LSB};
  int  count_before, edges;

  initial begin
    $timeformat(-9, 1, " ns", 12);

    // Reset released with pd low runs the whole wake-up
    apply(0.5);
    #100 rst_n = 1'b1;
    edges_to_valid(80, edges);
    if (edges < 0) fail("no code after reset");

    // Codes across the range, each level converted once
    foreach (codes[i])
      foreach (offsets[j]) begin
        cycle_zero();
        apply(codes[i] - 128 + 0.5 + offsets[j]);
      end
    cycle_zero();
    apply(133.0);
    cycle_zero();
    apply(-133.0);
    cycle_zero();

    // Each decision flipped, and left unresolved, at its capturing edge, from
    // an input 0.3 LSB above the transition that the decision resolves
    for (int place = 7; place >= 0; place--)
      for (int unresolved = 0; unresolved < 2; unresolved++) begin
        int transition;
        transition = place == 7 ? 128 : 128 + (1 << place);
        cycle_zero();
        apply(transition - 128 + 0.3);
        flipped = 1'b1;
        repeat (15 - place) @(posedge clk);
        @(negedge clk);
        force dut.comp_p = 1'b0;
        if (unresolved) force dut.comp_n = 1'b0;
        else            force dut.comp_n = 1'b1;
        #5;
        release dut.comp_p;
        release dut.comp_n;
        cycle_zero();
        #1 flipped = 1'b0;
      end

    // Constant input, a code after every conversion
    apply(37.3);
    cycle_zero();
    #1 count_before = publications;
    cycles(16 * 20);
    #2;
    if (publications - count_before != 20)
      fail($sformatf("%0d codes in 20 conversions of a constant input",
                     publications - count_before));

    // pd at each cycle position with the clock running. pd is caught two
    // edges later, so from cycle 14 on the conversion still completes.
    for (int position = 0; position < 16; position++) begin
      apply(-50.5 + position);
      cycle_zero();
      cycle_zero();
      apply(60.5 + position);
      cycles(position);
      #1 pd = 1'b1;
      count_before = publications;
      cycles(4);
      #2;
      if (publications - count_before != (position >= 14 ? 1 : 0))
        fail($sformatf("%0d codes after pd in cycle %0d", publications - count_before, position));
      asleep = 1'b1;
      fresh  = 1'b0;
      cycles(40);
      #2 check_asleep($sformatf("after pd in cycle %0d", position));
      release_and_check(-100.5 + 3 * position, $sformatf("after pd in cycle %0d", position));
    end

    // pd at each cycle position with the clock stopped after it. The clock
    // may stop 4 edges after pd rises, and the first of them can miss pd by
    // metastability, so here it stops 3 edges after a pd that the first edge
    // catches.
    for (int position = 0; position < 16; position++) begin
      apply(20.5 - 2 * position);
      cycle_zero();
      cycle_zero();
      apply(-70.5 + position);
      cycles(position);
      #1 pd = 1'b1;
      cycles(3);
      @(negedge clk);
      #1 clock_run = 1'b0;
      #5;
      asleep = 1'b1;
      fresh  = 1'b0;
      #995 check_asleep($sformatf("with the clock stopped after pd in cycle %0d", position));
      clock_run = 1'b1;
      cycles(3);
      release_and_check(90.5 - position, $sformatf("after the clock stopped in cycle %0d", position));
    end

    // Reset in mid-conversion publishes nothing, clears dout and starts
    // again from power-down
    cycle_zero();
    cycle_zero();
    cycles(10);
    apply(-20.5);
    #3 rst_n = 1'b0;
    fresh = 1'b0;
    #1;
    if (dout !== 8'd0 || valid !== 1'b0) fail("dout or valid not cleared by reset");
    count_before = publications;
    #100 rst_n = 1'b1;
    edges_to_valid(80, edges);
    #2;
    if (edges < 0) fail("no code after a reset in mid-conversion");
    if (publications - count_before != 1)
      fail("a code published after reset before a new conversion");
    cycles(2);

    if (publications < 27 * 3 + 16 + 25 + 32 * 3)
      fail($sformatf("only %0d codes checked", publications));
    if (plates_checked != publications)
      fail($sformatf("plates checked for %0d of %0d codes", plates_checked, publications));
    $display("codes_checked = %0d", publications);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
