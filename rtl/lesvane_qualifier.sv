// Wake qualifier: releases the amplifier after enable and asserts wake on a run of comparator samples.
module lesvane_qualifier #(
  parameter int RELEASE_CYCLES = 50,  // enable to amplifier release
  parameter int FAST_CYCLES    = 25,  // fast high-pass phase after release
  parameter int RUN_LENGTH     = 8    // consecutive high samples for wake
) (
  input  logic clk,
  input  logic en,
  input  logic bias_ok,
  input  logic comp,
  output logic ota_rst,
  output logic ota_fast,
  output logic wake
);

  localparam int SETTLE_BITS = $clog2(RELEASE_CYCLES + FAST_CYCLES);
  localparam int RUN_BITS = $clog2(RUN_LENGTH);
  localparam logic [SETTLE_BITS-1:0] RELEASE_AT = SETTLE_BITS'(RELEASE_CYCLES - 1);
  localparam logic [SETTLE_BITS-1:0] SETTLE_END = SETTLE_BITS'(RELEASE_CYCLES + FAST_CYCLES - 1);
  localparam logic [RUN_BITS-1:0] RUN_END = RUN_BITS'(RUN_LENGTH - 1);

  // CLOCK GATE
  // The gate holds every flop still in power-down, where a free-running
  // clock would cost more than the whole power-down budget.
  logic gated_clk;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk),
    .GATE(en),
    .GCLK(gated_clk)
  );

  // RESET
  // Reset is asserted at once while enable or bias_ok is low, and released
  // through two flops, which also serve as the enable synchroniser.
  logic reset_n;
  logic [1:0] ready_sync;
  logic ready;

  assign reset_n = en & bias_ok;

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) ready_sync <= 2'b00;
    else          ready_sync <= {ready_sync[0], 1'b1};

  assign ready = ready_sync[1];

  // RELEASE SEQUENCE
  logic [SETTLE_BITS-1:0] settle;

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n)                          settle <= '0;
    else if (ready && settle != SETTLE_END) settle <= settle + 1'b1;

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      ota_rst  <= 1'b1;
      ota_fast <= 1'b1;
    end else begin
      ota_rst  <= !(ready && settle >= RELEASE_AT);
      ota_fast <= !(ready && settle >= SETTLE_END);
    end

  // COMPARATOR SYNCHRONISER
  logic [1:0] comp_sync;

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) comp_sync <= 2'b00;
    else          comp_sync <= {comp_sync[0], comp};

  // RUN COUNTER AND WAKE
  // The run is held clear until the fast phase ends, so that the amplifier's
  // settling after enable is never counted.
  logic [RUN_BITS-1:0] run;

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n)                 run <= '0;
    else if (ota_fast || !comp_sync[1]) run <= '0;
    else if (run != RUN_END) run <= run + 1'b1;

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n)                                          wake <= 1'b0;
    else if (!ota_fast && comp_sync[1] && run == RUN_END) wake <= 1'b1;

endmodule
