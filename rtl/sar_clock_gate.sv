// -----------------------------------------------------------------------------
// sar_clock_gate.sv  Latch-based integrated clock gate
// -----------------------------------------------------------------------------

// The flow defines OPENROAD_CLKGATE and maps the gate to the kit's clock-gating
// cell through the platform's own map file. Simulation uses the latch model.
module sar_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef OPENROAD_CLKGATE

  OPENROAD_CLKGATE gate (
    .CK  (clk),
    .E   (enable),
    .GCK (gated_clk)
  );

`else

  // transparent while clk is low
  logic enable_latched;

  always_latch begin
    if (!clk)
      enable_latched = enable;
  end

  assign gated_clk = clk && enable_latched;

`endif

endmodule
