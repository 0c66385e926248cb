// OUT of the model through one burst, written as time and volts every 20 ns.
`timescale 1ns / 1ps

module baseband_probe;

  logic  clk = 1'b0;
  logic  en = 1'b0;
  real   rf_dbm = -200.0;
  real   out;
  logic  comp, bias_ok, ota_rst, ota_fast, wake;
  real   burst_dbm, burst_us;
  string record;
  int    fd;

  always #500 clk = !clk;

  lesvane_chain chain (.*);

  // RECORD FROM 148 US
  // The burst starts at 150.05 us, the middle of the chain deck's 100 ns envelope edge.
  initial begin
    if (!$value$plusargs("burst_dbm=%f", burst_dbm) || !$value$plusargs("burst_us=%f", burst_us)
        || !$value$plusargs("record=%s", record))
      $fatal(1, "ERROR: +burst_dbm, +burst_us and +record are needed");
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "ERROR: cannot write %s", record);
    #1000 en = 1'b1;
    #147000;
    fork
      begin
        #2050 rf_dbm = burst_dbm;
      end
      repeat ($rtoi((2000.0 + burst_us * 1000.0) / 20.0) + 1) begin
        $fdisplay(fd, "%.9e %.9e", $realtime * 1e-9, out);
        #20;
      end
    join
    $fclose(fd);
    $finish;
  end

endmodule
