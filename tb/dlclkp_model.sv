// Behavioural model of the kit's sky130_fd_sc_hd__dlclkp_1 for the cosimulation only.
`timescale 1ns / 1ns
module sky130_fd_sc_hd__dlclkp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  // The enable latch is transparent while CLK is low, as in the kit cell.
  logic enable;

  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule
