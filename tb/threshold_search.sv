// Lowest burst power that the model wakes on within 30 us, found by bisection.
`timescale 1ns / 1ps

module threshold_search;

  logic clk = 1'b0;
  logic en = 1'b0;
  real  rf_dbm = -200.0;
  real  out;
  logic comp, bias_ok, ota_rst, ota_fast, wake;

  always #500 clk = !clk;

  lesvane_chain chain (.*);

  // ONE BURST
  // A fresh enable, 150 us of rest, then the burst; wake must come within 30 us.
  task automatic trial(input real power, output bit woke);
    en = 1'b0;
    #5000;
    en = 1'b1;
    #150000;
    rf_dbm = power;
    woke = 1'b0;
    repeat (300) begin
      #100;
      if (wake) woke = 1'b1;
    end
    rf_dbm = -200.0;
  endtask

  // BISECTION
  initial begin
    real low, high, middle;
    bit  woke;
    low = -80.0;
    high = -30.0;
    trial(low, woke);
    if (woke) $fatal(1, "ERROR: wake at %0.1f dBm, below the search range", low);
    trial(high, woke);
    if (!woke) $fatal(1, "ERROR: no wake at %0.1f dBm, above the search range", high);
    repeat (14) begin
      middle = 0.5 * (low + high);
      trial(middle, woke);
      if (woke) high = middle;
      else low = middle;
    end
    $display("threshold_dbm = %0.4f", 0.5 * (low + high));
    $finish;
  end

endmodule
