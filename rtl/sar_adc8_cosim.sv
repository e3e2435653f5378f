// -----------------------------------------------------------------------------
// sar_adc8_cosim.sv  Control logic with one vector each way
// -----------------------------------------------------------------------------

// vlnggen reorders scalar ports, so the simulator sees one input vector and
// one output vector with a fixed bit map.
module sar_adc8_cosim (
  input  logic [4:0]  in_vec,
  output logic [26:0] out_vec
);

  sar_control control (
    .clk        (in_vec[0]),
    .rst_n      (in_vec[1]),
    .pd         (in_vec[2]),
    .comp_p     (in_vec[3]),
    .comp_n     (in_vec[4]),
    .sample     (out_vec[0]),
    .comp_clk   (out_vec[1]),
    .plate_up   (out_vec[8:2]),
    .plate_down (out_vec[15:9]),
    .vcm_pd     (out_vec[16]),
    .wake       (out_vec[17]),
    .dout       (out_vec[25:18]),
    .valid      (out_vec[26])
  );

endmodule
