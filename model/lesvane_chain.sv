// Real-number model of the Lesvane chain around the wake qualifier's own RTL.
`timescale 1ns / 1ps

module lesvane_chain #(
  parameter string PARAM_FILE = "",   // "name value" lines from model/characterise.py
  parameter int    SEED       = 1,
  parameter bit    NOISE      = 0,
  parameter real   STEP_NS    = 100.0 // analog update interval
) (
  input  logic clk,
  input  logic en,
  input  real  rf_dbm,                // carrier power at the 50 ohm port, -200 for none
  output real  out,                   // OTA output
  output logic comp,
  output logic bias_ok,
  output logic ota_rst,
  output logic ota_fast,
  output logic wake
);

  // PARAMETERS
  // Defaults are the tt_025C_1v80 block figures (schematic blocks, extracted detector
  // core); a parameter file from the same corner and sample replaces them.
  real gfe         = 17.27;     // gate differential peak per source EMF peak (.ac of the match on the detector)
  real kd          = 1.463;     // detector responsivity, V/V^2 (tran, two levels)
  real v_knee      = 0.2;       // gate swing where the response falls to half of square law
  real tau_det     = 80e-9;     // detector source node settling (tran)
  real gain        = 100.0;     // OTA mid-band gain, OUT per VS_SIG - VS_REF (.ac)
  real f_hp        = 974.0;     // OTA high-pass corner, Hz (.ac, slow mode)
  real f_hp_fast   = 18e3;      // high-pass corner in the fast phase, Hz (.ac, fast mode)
  real f_lp        = 21.3e3;    // OTA low-pass corner, Hz (.ac)
  real vref        = 0.75;      // VREF (.op)
  real out_offset  = 0.0;       // OUT - VREF at rest, released (.op)
  real out_low     = 0.15;      // lowest OUT the folded cascode reaches
  real out_high    = 1.55;      // highest OUT
  real threshold   = 21.5e-3;   // OUT swing from rest to the comparator trip (.dc sweep)
  real hysteresis  = 4.0e-3;    // rising less falling threshold (.dc sweep)
  real comp_delay  = 1.0e-6;    // comparator delay at 5 mV overdrive (tran)
  real t_bias_ok   = 14.2e-6;   // EN to BIAS_OK (signoff sim bench/block/blocks.toml bias_startup, tt)
  real noise_white = 0.0;       // white noise at VS_SIG - VS_REF, V^2/Hz (.noise fit)
  real noise_kf    = 0.0;       // flicker noise at VS_SIG - VS_REF, V^2 (S = kf/f) (.noise fit)

  function automatic void read_parameters(input string path);
    int    fd, count;
    string name;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lesvane_chain: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2) begin
        if (name == "gfe") gfe = value;
        else if (name == "kd") kd = value;
        else if (name == "v_knee") v_knee = value;
        else if (name == "tau_det") tau_det = value;
        else if (name == "gain") gain = value;
        else if (name == "f_hp") f_hp = value;
        else if (name == "f_hp_fast") f_hp_fast = value;
        else if (name == "f_lp") f_lp = value;
        else if (name == "vref") vref = value;
        else if (name == "out_offset") out_offset = value;
        else if (name == "out_low") out_low = value;
        else if (name == "out_high") out_high = value;
        else if (name == "threshold") threshold = value;
        else if (name == "hysteresis") hysteresis = value;
        else if (name == "comp_delay") comp_delay = value;
        else if (name == "t_bias_ok") t_bias_ok = value;
        else if (name == "noise_white") noise_white = value;
        else if (name == "noise_kf") noise_kf = value;
        else $fatal(1, "lesvane_chain: unknown parameter %s in %s", name, path);
      end else if (count != -1) begin
        $fatal(1, "lesvane_chain: unreadable line in %s", path);
      end
    end
    $fclose(fd);
  endfunction

  // A chip testbench may name the file with +lesvane_params=FILE instead.
  initial begin
    string path;
    if (PARAM_FILE != "") read_parameters(PARAM_FILE);
    else if ($value$plusargs("lesvane_params=%s", path)) read_parameters(path);
  end

  localparam real STEP = STEP_NS * 1e-9;

  // NOISE SOURCES
  // Uniform samples on the seeded generator, since the amplifier's filters make
  // their sum Gaussian. Flicker noise is white noise through five pole-zero
  // sections, poles a decade apart from 10 Hz with zeros half a decade above,
  // which gives kf/f within about 0.3 dB from 30 Hz to 100 kHz. The sections
  // are bilinear; their gain is set from the continuous sections at 1 kHz.
  localparam int  SECTIONS      = 5;
  localparam real FLICKER_LOW   = 10.0;
  localparam real FLICKER_CHECK = 1e3;
  localparam real PI            = 3.14159265358979;
  integer rng = SEED;

  localparam real UNIFORM = 1.7320508 / 2147483648.0;  // $random to zero mean, unit variance

  real b0_0, b0_1, b0_2, b0_3, b0_4;  // section coefficients
  real b1_0, b1_1, b1_2, b1_3, b1_4;
  real a1_0, a1_1, a1_2, a1_3, a1_4;
  real x_0, x_1, x_2, x_3, x_4;       // section inputs, last step
  real y_0, y_1, y_2, y_3, y_4;       // section outputs
  real white_scale, flicker_scale, flicker_in, noise_in;

  // bilinear pole-zero section k
  task automatic set_section(input int k, output real b0, output real b1, output real a1);
    real alpha, pole, zero, a0;
    alpha = 2.0 / STEP;
    pole = 2.0 * PI * FLICKER_LOW * 10.0 ** k;
    zero = pole * $sqrt(10.0);
    a0 = 1.0 + alpha / pole;
    b0 = (1.0 + alpha / zero) / a0;
    b1 = (1.0 - alpha / zero) / a0;
    a1 = (1.0 - alpha / pole) / a0;
  endtask

  function automatic real shaping_squared(input real frequency);
    real product;
    product = 1.0;
    for (int k = 0; k < SECTIONS; k++) begin
      real pole, zero;
      pole = FLICKER_LOW * 10.0 ** k;
      zero = pole * $sqrt(10.0);
      product *= (1.0 + (frequency / zero) ** 2) / (1.0 + (frequency / pole) ** 2);
    end
    return product;
  endfunction

  // ANALOG STATE
  real gate_swing, vd_static, vd, vd_total, vd_last, highpass, lowpass, swing;
  real a_det, a_hp, a_hp_fast, a_lp;
  logic comp_target;

  initial begin
    #0;
    a_det     = $exp(-STEP / tau_det);
    a_hp      = $exp(-2.0 * PI * f_hp * STEP);
    a_hp_fast = $exp(-2.0 * PI * f_hp_fast * STEP);
    a_lp      = $exp(-2.0 * PI * f_lp * STEP);
    set_section(0, b0_0, b1_0, a1_0);
    set_section(1, b0_1, b1_1, a1_1);
    set_section(2, b0_2, b1_2, a1_2);
    set_section(3, b0_3, b1_3, a1_3);
    set_section(4, b0_4, b1_4, a1_4);
    x_0 = 0.0; x_1 = 0.0; x_2 = 0.0; x_3 = 0.0; x_4 = 0.0;
    y_0 = 0.0; y_1 = 0.0; y_2 = 0.0; y_3 = 0.0; y_4 = 0.0;
    // one-sided density of a unit-variance sequence is 2 STEP
    white_scale = $sqrt(noise_white / (2.0 * STEP));
    flicker_scale = $sqrt(noise_kf / FLICKER_CHECK / (2.0 * STEP * shaping_squared(FLICKER_CHECK)));
    vd = 0.0; vd_last = 0.0; highpass = 0.0; lowpass = 0.0;
    gate_swing = 0.0; vd_static = 0.0;
    comp_target = 1'b0;
    comp = 1'b0;
    out = vref + out_offset;
  end

  // BIAS
  // BIAS_OK follows EN after the bias start-up time, on the analog step, and
  // falls with it at once.
  realtime enable_time;

  initial bias_ok = 1'b0;
  always @(posedge en) enable_time = $realtime;
  always @(negedge en) bias_ok = 1'b0;

  // FRONT END AND DETECTOR, STATIC
  // v = Gfe sqrt(8 R P), and vd = Kd v^2 compressed above v_knee
  always @(rf_dbm) begin
    #0;
    if (rf_dbm > -150.0)
      gate_swing = gfe * $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (rf_dbm / 10.0));
    else
      gate_swing = 0.0;
    vd_static = kd * gate_swing ** 2 / (1.0 + (gate_swing / v_knee) ** 2);
  end

  // DETECTOR SETTLING, NOISE, AMPLIFIER, COMPARATOR
  always #(STEP_NS) begin
    if (en && !bias_ok && $realtime - enable_time >= t_bias_ok * 1e9) bias_ok = 1'b1;

    vd = vd_static + (vd - vd_static) * a_det;

    // input-referred noise
    noise_in = 0.0;
    if (NOISE && en) begin
      flicker_in = flicker_scale * $itor($random(rng)) * UNIFORM;
      y_0 = b0_0 * flicker_in + b1_0 * x_0 - a1_0 * y_0;  x_0 = flicker_in;
      y_1 = b0_1 * y_0 + b1_1 * x_1 - a1_1 * y_1;         x_1 = y_0;
      y_2 = b0_2 * y_1 + b1_2 * x_2 - a1_2 * y_2;         x_2 = y_1;
      y_3 = b0_3 * y_2 + b1_3 * x_3 - a1_3 * y_3;         x_3 = y_2;
      y_4 = b0_4 * y_3 + b1_4 * x_4 - a1_4 * y_4;         x_4 = y_3;
      noise_in = white_scale * $itor($random(rng)) * UNIFORM + y_4;
    end

    vd_total = vd + noise_in;

    // amplifier: first-order high-pass and low-pass, reset holds both at rest
    if (!bias_ok || ota_rst) begin
      highpass = 0.0;
      lowpass = 0.0;
    end else begin
      highpass = (ota_fast ? a_hp_fast : a_hp) * (highpass + vd_total - vd_last);
      lowpass = gain * highpass + (lowpass - gain * highpass) * a_lp;
    end
    vd_last = vd_total;

    // OUT falls as RF raises VS_SIG
    out = vref + out_offset - lowpass;
    if (out < out_low) out = out_low;
    if (out > out_high) out = out_high;
    swing = vref + out_offset - out;

    // comparator with hysteresis about its rising threshold
    if (!bias_ok) comp_target = 1'b0;
    else if (swing > threshold) comp_target = 1'b1;
    else if (swing < threshold - hysteresis) comp_target = 1'b0;
  end

  // COMPARATOR DELAY
  always @(comp_target) comp <= #(comp_delay * 1e9) comp_target;

  // QUALIFIER
  lesvane_qualifier qualifier (
    .clk     (clk),
    .en      (en),
    .bias_ok (bias_ok),
    .comp    (comp),
    .ota_rst (ota_rst),
    .ota_fast(ota_fast),
    .wake    (wake)
  );

endmodule
