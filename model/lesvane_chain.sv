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
        case (name)
          "gfe":         gfe = value;
          "kd":          kd = value;
          "v_knee":      v_knee = value;
          "tau_det":     tau_det = value;
          "gain":        gain = value;
          "f_hp":        f_hp = value;
          "f_hp_fast":   f_hp_fast = value;
          "f_lp":        f_lp = value;
          "vref":        vref = value;
          "out_offset":  out_offset = value;
          "out_low":     out_low = value;
          "out_high":    out_high = value;
          "threshold":   threshold = value;
          "hysteresis":  hysteresis = value;
          "comp_delay":  comp_delay = value;
          "t_bias_ok":   t_bias_ok = value;
          "noise_white": noise_white = value;
          "noise_kf":    noise_kf = value;
          default: ;
        endcase
      end else if (count != -1) begin
        $fatal(1, "lesvane_chain: unreadable line in %s", path);
      end
    end
    $fclose(fd);
  endfunction

  initial if (PARAM_FILE != "") read_parameters(PARAM_FILE);

  // NOISE SOURCES
  // Gaussian samples by Box-Muller on the seeded generator. Flicker noise is a sum
  // of first-order processes with corners two per decade; each carries kf ln(r) of
  // variance, which sums to kf/f between the outer corners.
  localparam int    FLICKER_POLES = 11;
  localparam real   FLICKER_LOW   = 10.0;
  localparam real   PI            = 3.14159265358979;
  integer rng = SEED;

  function automatic real uniform();
    int unsigned bits;
    bits = $random(rng);
    return (real'(bits) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  real flicker [FLICKER_POLES];
  real flicker_decay [FLICKER_POLES];
  real flicker_drive [FLICKER_POLES];
  real noise_in;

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
    for (int k = 0; k < FLICKER_POLES; k++) begin
      flicker[k] = 0.0;
      flicker_decay[k] = $exp(-2.0 * PI * FLICKER_LOW * 10.0 ** (0.5 * k) * STEP);
      flicker_drive[k] = $sqrt(noise_kf * $ln(10.0 ** 0.5) * (1.0 - flicker_decay[k] ** 2));
    end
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
    if (NOISE) begin
      noise_in = $sqrt(noise_white / (2.0 * STEP)) * gaussian();
      for (int k = 0; k < FLICKER_POLES; k++) begin
        flicker[k] = flicker_decay[k] * flicker[k] + flicker_drive[k] * gaussian();
        noise_in += flicker[k];
      end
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
