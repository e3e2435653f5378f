// -----------------------------------------------------------------------------
// tb_reset.sv  Reset test of the control logic
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       pd = 1'b0;
  logic       comp_p = 1'b0;
  logic       comp_n = 1'b1;
  logic       sample, comp_clk, vcm_pd, wake, valid;
  logic [6:0] plate_up, plate_down;
  logic [7:0] dout;

  sar_control dut (.*);

  always #31.25 clk = !clk;

  // Every output bit that is X or Z at a check counts once
  int unknown = 0;
  int checks = 0;

  string names[7] = '{"sample", "comp_clk", "plate_up", "plate_down", "vcm_pd or wake", "dout", "valid"};
  logic [7:0] groups[7];
  assign groups = '{{7'd0, sample}, {7'd0, comp_clk}, {1'b0, plate_up}, {1'b0, plate_down},
                    {6'd0, vcm_pd, wake}, dout, {7'd0, valid}};

  task automatic check_outputs();
    logic [26:0] outputs;
    outputs = {sample, comp_clk, plate_up, plate_down, vcm_pd, wake, dout, valid};
    checks++;
    if (unknown == 0)
      foreach (names[k])
        if ($isunknown(groups[k])) begin
          $display("unknown output %s at %t", names[k], $time);
          break;
        end
    for (int i = 0; i < 27; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown++;
  endtask

  // Comparator stand-in that answers each evaluation
  always @(posedge comp_clk) begin
    comp_p <= !comp_p;
    comp_n <= comp_p;
  end

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // Reset asserted at time 0, an X-to-0 edge, as at power-up
    rst_n = 1'b0;

    // outputs during reset, from 1 ns after it is asserted
    #1;
    repeat (8) begin
      check_outputs();
      #31.25;
    end

    // release, wake-up and three conversions, checked on both clock edges
    rst_n = 1'b1;
    repeat (2 * (32 + 3 * 16)) begin
      @(clk);
      #1 check_outputs();
    end

    // reset again in mid-conversion, then power-down
    #10 rst_n = 1'b0;
    #1 check_outputs();
    #100 rst_n = 1'b1;
    pd = 1'b1;
    repeat (20) begin
      @(clk);
      #1 check_outputs();
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
