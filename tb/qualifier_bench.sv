`timescale 1ns / 1ps
module qualifier_bench;

  localparam real PERIOD = 1000.0;
  localparam real FIRST_EDGE = 250.0;   // keeps clock edges off the model's 100 ns grid
  localparam int RELEASE_CYCLES = 50;
  localparam int FAST_CYCLES = 25;
  localparam int RUN_LENGTH = 8;
  localparam real WAKE_LIMIT_US = 30.0;
  localparam real BURST_US = 40.0;
  localparam real TIME_LIMIT_US = 3000.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  real rf_dbm = -200.0;
  real out;
  logic comp, bias_ok, ota_rst, ota_fast, wake;

  int failures = 0;
  longint edge_count = 0;

  lesvane_chain #(.SEED(1), .NOISE(0)) dut (
    .clk     (clk),
    .en      (en),
    .rf_dbm  (rf_dbm),
    .out     (out),
    .comp    (comp),
    .bias_ok (bias_ok),
    .ota_rst (ota_rst),
    .ota_fast(ota_fast),
    .wake    (wake)
  );

  // The edge count moves ahead of each rising edge, so that every process woken
  // by the edge reads its new number.
  initial begin
    #(FIRST_EDGE);
    forever begin
      edge_count++;
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // REFERENCE
  // Cycle-level rules of the qualifier, kept apart from the RTL: ready two clocks
  // after EN and BIAS_OK are both high, OTA_RST until 50 clocks after ready, OTA_FAST
  // 25 clocks more, COMP through two flops, and WAKE on the eighth consecutive high
  // sample seen after the fast phase, held until EN or BIAS_OK falls.
  wire enabled = en & bias_ok;
  logic [1:0] ready_stages;
  logic [1:0] comp_stages;
  int ready_cycles;
  int high_samples;
  logic expect_rst, expect_fast, expect_wake;

  always @(posedge clk or negedge enabled)
    if (!enabled) begin
      ready_stages <= 2'b00;
      comp_stages  <= 2'b00;
      ready_cycles <= 0;
      high_samples <= 0;
      expect_rst   <= 1'b1;
      expect_fast  <= 1'b1;
      expect_wake  <= 1'b0;
    end else begin
      ready_stages <= {ready_stages[0], 1'b1};
      comp_stages  <= {comp_stages[0], comp};
      if (ready_stages[1]) begin
        ready_cycles <= ready_cycles + 1;
        expect_rst   <= ready_cycles + 1 < RELEASE_CYCLES;
        expect_fast  <= ready_cycles + 1 < RELEASE_CYCLES + FAST_CYCLES;
      end
      if (expect_fast || !comp_stages[1]) high_samples <= 0;
      else                                high_samples <= high_samples + 1;
      if (!expect_fast && comp_stages[1] && high_samples + 1 >= RUN_LENGTH) expect_wake <= 1'b1;
    end

  // SCOREBOARD
  // Each output is compared in the middle of every clock from the first enable on,
  // and a mismatch is reported once until the output agrees again. The state
  // before the first enable is the reset test's to judge.
  bit [2:0] mismatch = '0;
  bit scoring = 1'b0;

  initial begin
    wait (en === 1'b1);
    @(posedge clk);
    scoring = 1'b1;
  end

  task automatic compare(input int index, input string name, input logic actual, input logic expected);
    if (actual !== expected) begin
      if (!mismatch[index]) begin
        failures++;
        $display("FAIL %0.3f us, edge %0d: %s is %b, reference %b", $realtime / 1000.0, edge_count, name, actual, expected);
      end
      mismatch[index] = 1'b1;
    end else begin
      mismatch[index] = 1'b0;
    end
  endtask

  always @(negedge clk) if (scoring) begin
    compare(0, "ota_rst", ota_rst, expect_rst);
    compare(1, "ota_fast", ota_fast, expect_fast);
    compare(2, "wake", wake, expect_wake);
  end

  // CHECKS
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  task automatic wait_us(input real us);
    #(us * 1000.0);
  endtask

  task automatic wait_listening;
    wait (!ota_fast);
    repeat (5) @(posedge clk);
  endtask

  task automatic enable_cycle(input real low_us);
    en = 1'b0;
    #1;
    check(!wake && ota_rst && ota_fast, "outputs not reset at once by EN low");
    wait_us(low_us);
    en = 1'b1;
  endtask

  task automatic burst(input real dbm, input string name);
    realtime start;
    start = $realtime;
    rf_dbm = dbm;
    while (!wake && $realtime - start < BURST_US * 1000.0) #100;
    if (wake)
      $display("%s: WAKE %0.1f us after burst start", name, ($realtime - start) / 1000.0);
    check(wake && $realtime - start <= WAKE_LIMIT_US * 1000.0, {name, ": no WAKE within the limit"});
    wait_us(BURST_US - ($realtime - start) / 1000.0);
    rf_dbm = -200.0;
    wait_us(20.0);
    check(wake, {name, ": WAKE not held after the burst"});
  endtask

  task automatic silence(input real us, input string name);
    realtime start;
    start = $realtime;
    while ($realtime - start < us * 1000.0) begin
      @(negedge clk);
      if (wake) break;
    end
    check(!wake, {name, ": WAKE in silence"});
  endtask

  // Forced COMP changes in the low half of the clock, so that each high run is
  // sampled on exactly the edges meant.
  logic comp_drive;

  task automatic forced_run(input int samples, output longint first_edge);
    @(negedge clk);
    #100;
    comp_drive = 1'b1;
    first_edge = edge_count + 1;
    repeat (samples) @(posedge clk);
    @(negedge clk);
    #100;
    comp_drive = 1'b0;
  endtask

  task automatic expect_wake_at(input longint wake_edge, input string name);
    while (edge_count < wake_edge - 1) @(posedge clk);
    #1;
    check(!wake, {name, ": WAKE one clock early"});
    @(posedge clk);
    #1;
    check(wake, {name, ": no WAKE on the expected clock"});
  endtask

  task automatic expect_no_wake(input int cycles, input string name);
    repeat (cycles) @(posedge clk);
    #1;
    check(!wake, {name, ": WAKE raised"});
  endtask

  // Glitches of 300 ns, all inside the low half of the clock.
  task automatic glitches(input int count, input logic level);
    repeat (count) begin
      @(negedge clk);
      #100;
      comp_drive = level;
      #300;
      comp_drive = !level;
    end
  endtask

  // A fault that stops the stimulus on a wait still ends the run with a count.
  initial begin
    #(TIME_LIMIT_US * 1000.0);
    failures++;
    $display("FAIL %0.3f us: stimulus did not finish", $realtime / 1000.0);
    $display("failures = %0d", failures);
    $finish;
  end

  // STIMULUS
  longint first_edge, fast_edge;

  initial begin
    // power-up, release and silence
    wait_us(5.321);
    en = 1'b1;
    wait_listening;
    silence(150.0, "silence after enable");

    // bursts, with an EN cycle after each WAKE
    burst(-50.0, "-50 dBm");
    enable_cycle(10.0);
    wait_listening;
    silence(50.0, "silence after EN cycle");
    burst(-56.0, "-56 dBm");

    // BIAS_OK loss after WAKE
    force dut.bias_ok = 1'b0;
    #1;
    check(!wake && ota_rst && ota_fast, "outputs not reset at once by BIAS_OK low");
    wait_us(5.0);
    release dut.bias_ok;
    wait_listening;
    silence(50.0, "silence after BIAS_OK loss");

    // runs of 7 and 8 samples
    comp_drive = 1'b0;
    force dut.comp = comp_drive;
    forced_run(RUN_LENGTH - 1, first_edge);
    expect_no_wake(RUN_LENGTH + 4, "7-sample run");
    forced_run(RUN_LENGTH, first_edge);
    expect_wake_at(first_edge + RUN_LENGTH + 1, "8-sample run");

    // EN cycle during a count, then a run across the fast phase
    enable_cycle(3.0);
    wait_listening;
    @(negedge clk);
    #100;
    comp_drive = 1'b1;
    repeat (RUN_LENGTH - 3) @(posedge clk);
    #400;
    en = 1'b0;
    wait_us(2.3);
    en = 1'b1;
    wait (!ota_rst);
    wait (!ota_fast);
    fast_edge = edge_count;
    expect_wake_at(fast_edge + RUN_LENGTH, "run from the end of the fast phase");
    comp_drive = 1'b0;

    // glitches between clock edges
    enable_cycle(3.0);
    wait_listening;
    glitches(20, 1'b1);
    expect_no_wake(RUN_LENGTH + 4, "high glitches");
    @(negedge clk);
    #100;
    comp_drive = 1'b1;
    first_edge = edge_count + 1;
    glitches(RUN_LENGTH, 1'b0);
    comp_drive = 1'b0;
    expect_wake_at(first_edge + RUN_LENGTH + 1, "8-sample run with low glitches");
    release dut.comp;

    enable_cycle(3.0);
    wait_listening;
    silence(20.0, "silence at the end");

    $display("clock edges checked: %0d", edge_count);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
