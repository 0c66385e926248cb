// The model's noise at OUT: a record, and crossings and wakes at lowered thresholds.
`timescale 1ns / 1ps

module noise_record;

  localparam int LEVELS = 3;

  logic clk = 1'b0;
  real  rf_dbm = -200.0;
  always #500 clk = !clk;

  // RECORDING CHAIN
  // Its comparator threshold is set out of reach, so it is released once and never
  // reset, and it is disabled once its record is written.
  logic record_en = 1'b0;
  real  record_out;
  logic record_comp, record_ok, record_rst, record_fast, record_wake;

  lesvane_chain #(.SEED(7), .NOISE(1), .STEP_NS(1000.0)) recorder (
    .clk, .en(record_en), .rf_dbm, .out(record_out), .comp(record_comp), .bias_ok(record_ok),
    .ota_rst(record_rst), .ota_fast(record_fast), .wake(record_wake));

  // COUNTING CHAINS
  // The same seed gives every chain the same noise. Each wake is followed by a
  // short disable, as the patch's radio would do, and counting resumes once the
  // qualifier leaves its fast phase.
  logic [LEVELS-1:0] count_en = '0;
  real  count_out [LEVELS];
  logic [LEVELS-1:0] count_comp, count_ok, count_rst, count_fast, count_wake;

  for (genvar level = 0; level < LEVELS; level++) begin : counting
    lesvane_chain #(.SEED(7), .NOISE(1), .STEP_NS(1000.0)) chain (
      .clk, .en(count_en[level]), .rf_dbm, .out(count_out[level]), .comp(count_comp[level]),
      .bias_ok(count_ok[level]), .ota_rst(count_rst[level]), .ota_fast(count_fast[level]),
      .wake(count_wake[level]));
  end

  // SETTINGS
  real   levels [LEVELS];
  real   record_s, count_s;
  string level_text, record_path, counts_path;
  int    record_file, counts_file;

  initial begin
    if (!$value$plusargs("levels=%s", level_text) || !$value$plusargs("record=%s", record_path) ||
        !$value$plusargs("counts=%s", counts_path) || !$value$plusargs("record_s=%f", record_s) ||
        !$value$plusargs("count_s=%f", count_s))
      $fatal(1, "ERROR: +levels, +record, +counts, +record_s and +count_s are needed");
    if ($sscanf(level_text, "%f,%f,%f", levels[0], levels[1], levels[2]) != LEVELS)
      $fatal(1, "ERROR: +levels needs %0d values", LEVELS);
    #1;
    recorder.threshold = 10.0;
    for (int level = 0; level < LEVELS; level++) begin
      case (level)
        0: counting[0].chain.threshold = levels[0];
        1: counting[1].chain.threshold = levels[1];
        2: counting[2].chain.threshold = levels[2];
      endcase
    end
  end

  // SWING AT EACH CLOCK EDGE
  function automatic real swing(input real value, input real vref, input real offset);
    return vref + offset - value;
  endfunction

  // COUNTING
  int  crossings [LEVELS];
  int  wakes [LEVELS];
  bit  pending [LEVELS];                  // a crossing not yet followed by a WAKE
  real last [LEVELS];
  bit  counting_on [LEVELS];
  real now_swing [LEVELS];
  int  samples = 0;
  bit  recording = 1'b0;

  initial begin
    for (int level = 0; level < LEVELS; level++) begin
      crossings[level] = 0;
      wakes[level] = 0;
      pending[level] = 1'b0;
      last[level] = 0.0;
    end
    record_file = $fopen(record_path, "w");
    if (record_file == 0) $fatal(1, "ERROR: cannot write %s", record_path);
    $fwrite(record_file, "step 1e-06\n");
    #1000;
    record_en = 1'b1;
    count_en = '1;
    // the recorder's high-pass settles for 2 ms before its record starts
    #2000000 recording = 1'b1;
    #(record_s * 1e9) recording = 1'b0;
    record_en = 1'b0;
    $fclose(record_file);
  end

  always @(posedge clk) begin
    if (recording) $fwrite(record_file, "%.6e\n", swing(record_out, recorder.vref, recorder.out_offset));
    now_swing[0] = swing(count_out[0], counting[0].chain.vref, counting[0].chain.out_offset);
    now_swing[1] = swing(count_out[1], counting[1].chain.vref, counting[1].chain.out_offset);
    now_swing[2] = swing(count_out[2], counting[2].chain.vref, counting[2].chain.out_offset);
    for (int level = 0; level < LEVELS; level++) begin
      counting_on[level] = $realtime > 2.0e6 && count_en[level] && !count_fast[level];
      if (counting_on[level] && last[level] < levels[level] && now_swing[level] >= levels[level]) begin
        crossings[level]++;
        pending[level] = 1'b1;
      end
      last[level] = now_swing[level];
    end
  end

  for (genvar level = 0; level < LEVELS; level++) begin : rearm
    // A WAKE counts only after a counted crossing. With the hysteresis near the lowered
    // level, COMP can stay high through the re-enable below, and the WAKE that follows
    // has no crossing of its own.
    always @(posedge count_wake[level]) begin
      if ($realtime > 2.0e6 && pending[level]) begin
        wakes[level]++;
        pending[level] = 1'b0;
      end
      #2000 count_en[level] = 1'b0;
      #2000 count_en[level] = 1'b1;
    end
  end

  initial begin
    #(2.0e6 + 1000.0 + count_s * 1e9);
    counts_file = $fopen(counts_path, "w");
    if (counts_file == 0) $fatal(1, "ERROR: cannot write %s", counts_path);
    for (int level = 0; level < LEVELS; level++)
      $fwrite(counts_file, "%.6e %0d %0d\n", levels[level], crossings[level], wakes[level]);
    $fclose(counts_file);
    $finish;
  end

endmodule
