// Qualifier seen from ngspice: one input and one output vector, each output at 0 in its reset state.
// The 1 ns precision is also the tick of the ngspice shim, which reports any step
// back in time longer than one tick; the analog solver often backs up by a few ps.
`timescale 1ns / 1ns
module qualifier_cosim (
  input  logic [0:3] inputs,     // clk, en, bias_ok, comp in the order of the bridge
  output logic [0:2] outputs     // ~ota_rst, ~ota_fast, wake in the order of the bridge
);

  logic ota_rst, ota_fast, wake;

  lesvane_qualifier qualifier (
    .clk     (inputs[0]),
    .en      (inputs[1]),
    .bias_ok (inputs[2]),
    .comp    (inputs[3]),
    .ota_rst (ota_rst),
    .ota_fast(ota_fast),
    .wake    (wake)
  );

    // The bridges hold every digital output at 0 until its first evaluation, so
  // each output is coded to read 0 in the reset state.
  assign outputs = {~ota_rst, ~ota_fast, wake};

endmodule
