// Swing of the model's OUT from rest at a fixed time after burst start.
`timescale 1ns / 1ps

module baseband_probe;

  logic clk = 1'b0;
  logic en = 1'b0;
  real  rf_dbm = -200.0;
  real  out;
  logic comp, bias_ok, ota_rst, ota_fast, wake;
  real  burst_dbm, read_after_us, rest, reading;

  always #500 clk = !clk;

  lesvane_chain chain (.*);

  // OUT is averaged over 0.5 us at each end, as in model/agreement_chain.spice.
  task automatic average(output real value);
    value = 0.0;
    repeat (50) begin
      #10;
      value += out / 50.0;
    end
  endtask

  initial begin
    if (!$value$plusargs("burst_dbm=%f", burst_dbm) || !$value$plusargs("read_after_us=%f", read_after_us))
      $fatal(1, "ERROR: +burst_dbm and +read_after_us are needed");
    #1000 en = 1'b1;
    #148500;
    average(rest);
    #500 rf_dbm = burst_dbm;
    #(read_after_us * 1000.0 - 250.0);
    average(reading);
    $display("baseband_mv = %0.5f", (rest - reading) * 1e3);
    $finish;
  end

endmodule
