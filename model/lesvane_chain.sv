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
  real t_bias_ok   = 15.2e-6;   // EN to BIAS_OK (bench/block/bias_startup.spice, tt)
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

  function automatic real uniform_unit();  // zero mean, unit variance
    return $itor($random(rng)) * (1.7320508 / 2147483648.0);
  endfunction

  real section_in [SECTIONS];
  real section_out [SECTIONS];
  real section_b0 [SECTIONS];
  real section_b1 [SECTIONS];
  real section_a1 [SECTIONS];
  real white_scale, flicker_scale, flicker_in, noise_in;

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
  localparam real STEP = STEP_NS * 1e-9;
  real gate_swing, vd_static, vd, vd_total, vd_last, highpass, lowpass, swing;
  real a_det, a_hp, a_hp_fast, a_lp;
  logic comp_target;

  initial begin
    #0;
    a_det     = $exp(-STEP / tau_det);
    a_hp      = $exp(-2.0 * PI * f_hp * STEP);
    a_hp_fast = $exp(-2.0 * PI * f_hp_fast * STEP);
    a_lp      = $exp(-2.0 * PI * f_lp * STEP);
    for (int k = 0; k < SECTIONS; k++) begin
      real alpha, pole, zero, a0;
      alpha = 2.0 / STEP;
      pole = 2.0 * PI * FLICKER_LOW * 10.0 ** k;
      zero = pole * $sqrt(10.0);
      a0 = 1.0 + alpha / pole;
      section_b0[k] = (1.0 + alpha / zero) / a0;
      section_b1[k] = (1.0 - alpha / zero) / a0;
      section_a1[k] = (1.0 - alpha / pole) / a0;
      section_in[k] = 0.0;
      section_out[k] = 0.0;
    end
    // one-sided density of a unit-variance sequence is 2 STEP
    white_scale = $sqrt(noise_white / (2.0 * STEP));
    flicker_scale = $sqrt(noise_kf / FLICKER_CHECK / (2.0 * STEP * shaping_squared(FLICKER_CHECK)));
    vd = 0.0; vd_last = 0.0; highpass = 0.0; lowpass = 0.0;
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

  // FRONT END, DETECTOR, AMPLIFIER
  always #(STEP_NS) begin
    if (en && !bias_ok && $realtime - enable_time >= t_bias_ok * 1e9) bias_ok = 1'b1;

    // front end: v = Gfe sqrt(8 R P)
    if (rf_dbm > -150.0)
      gate_swing = gfe * $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (rf_dbm / 10.0));
    else
      gate_swing = 0.0;

    // detector: vd = Kd v^2, compressed above v_knee
    vd_static = kd * gate_swing ** 2 / (1.0 + (gate_swing / v_knee) ** 2);
    vd = vd_static + (vd - vd_static) * a_det;

    // input-referred noise
    noise_in = 0.0;
    if (NOISE && en) begin
      flicker_in = flicker_scale * uniform_unit();
      for (int k = 0; k < SECTIONS; k++) begin
        real next;
        next = section_b0[k] * flicker_in + section_b1[k] * section_in[k] - section_a1[k] * section_out[k];
        section_in[k] = flicker_in;
        section_out[k] = next;
        flicker_in = next;
      end
      noise_in = white_scale * uniform_unit() + flicker_in;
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
