// WAKE delay of the model over a range of burst powers, one fresh enable a power.
`timescale 1ns / 1ps

module wake_sweep;

  localparam real WINDOW_NS = 35000.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  real  rf_dbm = -200.0;
  real  out;
  logic comp, bias_ok, ota_rst, ota_fast, wake;
  real  from_dbm, to_dbm, step_db;

  always #500 clk = !clk;

  lesvane_chain chain (.*);

  // ONE BURST
  task automatic trial(input real power);
    realtime start;
    en = 1'b0;
    #5000;
    en = 1'b1;
    #150000;
    if (wake) $fatal(1, "ERROR: WAKE before the burst at %0.2f dBm", power);
    rf_dbm = power;
    start = $realtime;
    fork
      @(posedge wake);
      #(WINDOW_NS);
    join_any
    disable fork;
    if (wake) $display("pdbm %0.3f wake_delay_us %0.4f", power, ($realtime - start) / 1000.0);
    else $display("pdbm %0.3f wake_delay_us none", power);
    rf_dbm = -200.0;
  endtask

  // SWEEP
  initial begin
    int points;
    if (!$value$plusargs("from_dbm=%f", from_dbm) || !$value$plusargs("to_dbm=%f", to_dbm) ||
        !$value$plusargs("step_db=%f", step_db))
      $fatal(1, "ERROR: +from_dbm, +to_dbm and +step_db are needed");
    if (step_db <= 0.0 || to_dbm < from_dbm)
      $fatal(1, "ERROR: the sweep needs step_db > 0 and to_dbm >= from_dbm");
    points = $rtoi((to_dbm - from_dbm) / step_db + 1e-6) + 1;
    for (int k = 0; k < points; k++) trial(from_dbm + k * step_db);
    $finish;
  end

endmodule
