`timescale 1ns / 1ns
module qualifier_reset;

  localparam time PERIOD = 1000;
  localparam int POWER_UP_CYCLES = 30;
  localparam int SETTLE_CYCLES = 20;
  localparam int RUNS = 30;

  logic clk = 1'b0;
  logic en = 1'bx;
  logic bias_ok = 1'bx;
  logic comp = 1'bx;
  logic ota_rst, ota_fast, wake;

  int unsigned seed = 32'd1792;
  bit counting = 1'b0;
  int unknown_outputs = 0;
  int samples = 0;
  int wake_rises = 0;

  lesvane_qualifier dut (
    .clk     (clk),
    .en      (en),
    .bias_ok (bias_ok),
    .comp    (comp),
    .ota_rst (ota_rst),
    .ota_fast(ota_fast),
    .wake    (wake)
  );

  always #(PERIOD / 2) clk = ~clk;

  // UNKNOWN OUTPUT COUNT
  always @(clk)
    if (counting) begin
      samples++;
      if ($isunknown(ota_rst))  unknown_outputs++;
      if ($isunknown(ota_fast)) unknown_outputs++;
      if ($isunknown(wake))     unknown_outputs++;
    end

  always @(posedge wake)
    if (counting) wake_rises++;

  // INPUT WANDER
  // Random levels that change off the clock edges, as the analog blocks' do.
  bit bias_wander = 1'b1;
  bit comp_wander = 1'b1;
  bit comp_unknown = 1'b1;

  function automatic logic random_level(input bit with_unknown);
    case ($urandom(seed) % (with_unknown ? 4 : 2))
      0:       return 1'b0;
      1:       return 1'b1;
      2:       return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial forever begin
    #(PERIOD / 4 - 37 + $urandom(seed) % 75);
    if (bias_wander) bias_ok = random_level(1'b1);
    if (comp_wander) comp = random_level(comp_unknown);
  end

  initial begin
    // POWER-UP
    // EN comes up with the supply, while BIAS_OK and COMP wander through
    // unknown levels as the bias starts.
    #(3 * PERIOD + 170);
    en = 1'b1;
    #(POWER_UP_CYCLES * PERIOD);
    bias_wander = 1'b0;
    comp_unknown = 1'b0;
    bias_ok = 1'b1;

    // SETTLED INPUTS
    #(SETTLE_CYCLES * PERIOD + PERIOD / 3);

    // ENABLE PULSE
    en = 1'b0;
    counting = 1'b1;
    #(3 * PERIOD + 211);
    en = 1'b1;

    // COUNT FROM RELEASE
    // Long high runs of COMP follow the random ones, so that WAKE rises as well.
    repeat (RUNS) begin
      comp_wander = 1'b1;
      #(10 * PERIOD);
      comp_wander = 1'b0;
      comp = 1'b1;
      #(($urandom(seed) % 2 ? 10 : 5) * PERIOD);
    end
    counting = 1'b0;

    $display("outputs sampled at %0d clock edges, wake rose %0d times", samples, wake_rises);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs > 0) $fatal(1, "qualifier outputs unknown after reset");
    $finish;
  end

endmodule
