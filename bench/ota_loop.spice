ota_loop: OTA loop gain in the amplifying and reset configurations, and pass band

* SUPPLY AND CONTROLS
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VLOW LOW 0 0
VHIGH HIGH 0 {vdd}
RRESET_OFF LOW RESET_OFF 1k
RRESET_ON HIGH RESET_ON 1k
RFAST_OFF LOW FAST_OFF 1k

* BIAS
* One bias block feeds the three copies; VREF and the unit lines go to gates
* and capacitors only, so sharing them changes no operating point.
RENABLE HIGH EN 1k
XBIAS VDD 0 EN VG VREF VBN_DET VBP VBN BIAS_OK lesvane_bias
XLOADOK BIAS_OK 0 0 VDD VDD BIAS_OK_N sky130_fd_sc_hd__inv_1

* DETECTOR OUTPUTS
* About the source resistance of the detector's common source node, at a level above
* VBN_DET at every corner, as the detector's own sources sit. The OTA's hold ties these
* nodes to VBN_DET until the tail line runs, so a level below it pulls VBN_DET down and
* keeps the hold closed: at 0.4 V the operating point at ss_n20C_1v62 came out with the
* inputs tied and 15 dB of gain.
VSIG SIG_SRC 0 dc 0.66 ac 0
VSREF SREF_SRC 0 0.66
RSIG_BAND SIG_SRC SIG_BAND 24k
RREF_BAND_IN SREF_SRC SREF_BAND 24k
RSIG_LOOP SREF_SRC SIG_LOOP 24k
RREF_LOOP_IN SREF_SRC SREF_LOOP 24k
RSIG_RESET SREF_SRC SIG_RESET 24k
RREF_RESET_IN SREF_SRC SREF_RESET 24k

* PASS BAND
XOTA VDD 0 SIG_BAND SREF_BAND VREF RESET_OFF FAST_OFF VBP VBN VBN_DET EN OUT_BAND lesvane_ota
XCMP_BAND VDD 0 VREF OUT_BAND VBP VBN COMP_BAND lesvane_comparator
XINV_BAND COMP_BAND 0 0 VDD VDD COMP_N_BAND sky130_fd_sc_hd__inv_1

* AMPLIFYING LOOP
* The two halves of lesvane_ota are joined through the injection point, so
* the loop keeps its operating point (Middlebrook's double injection).
* Each copy carries its own holds, which are open at this operating point.
XAMP_LOOP VDD 0 INP_LOOP INN_LOOP AMP_LOOP VBP VBN lesvane_ota_amplifier
XFB_LOOP VDD 0 SIG_LOOP SREF_LOOP VREF RESET_OFF FAST_OFF VBP VBN EN_B_LOOP INP_LOOP INN_LOOP OUT_LOOP lesvane_ota_feedback
XHOLD_LOOP VDD 0 EN VBP SIG_LOOP SREF_LOOP VBN_DET VREF OUT_LOOP EN_B_LOOP lesvane_ota_hold
VINJ_LOOP OUT_LOOP AMP_LOOP dc 0 ac 0
IINJ_LOOP 0 OUT_LOOP dc 0 ac 0
XCMP_LOOP VDD 0 VREF OUT_LOOP VBP VBN COMP_LOOP lesvane_comparator
XINV_LOOP COMP_LOOP 0 0 VDD VDD COMP_N_LOOP sky130_fd_sc_hd__inv_1

* RESET LOOP
XAMP_RESET VDD 0 INP_RESET INN_RESET AMP_RESET VBP VBN lesvane_ota_amplifier
XFB_RESET VDD 0 SIG_RESET SREF_RESET VREF RESET_ON FAST_OFF VBP VBN EN_B_RESET INP_RESET INN_RESET OUT_RESET lesvane_ota_feedback
XHOLD_RESET VDD 0 EN VBP SIG_RESET SREF_RESET VBN_DET VREF OUT_RESET EN_B_RESET lesvane_ota_hold
VINJ_RESET OUT_RESET AMP_RESET dc 0 ac 0
IINJ_RESET 0 OUT_RESET dc 0 ac 0
XCMP_RESET VDD 0 VREF OUT_RESET VBP VBN COMP_RESET lesvane_comparator
XINV_RESET COMP_RESET 0 0 VDD VDD COMP_N_RESET sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(OUT_BAND) v(SIG_SRC) v(OUT_LOOP) v(AMP_LOOP) i(VINJ_LOOP) v(OUT_RESET) v(AMP_RESET) i(VINJ_RESET)
op

* PASS BAND
alter VSIG acmag = 1
ac dec 40 1 10meg
let band_db = vdb(OUT_BAND)
meas ac band_peak_db max band_db
let band_edge = band_peak_db - 3
meas ac hp_corner_hz when band_db=band_edge rise=1
meas ac lp_corner_hz when band_db=band_edge fall=last
meas ac band_gain_db find band_db at=5k
set hp_value = "$&hp_corner_hz"
set lp_value = "$&lp_corner_hz"
alter VSIG acmag = 0

* VOLTAGE INJECTION
alter VINJ_LOOP acmag = 1
alter VINJ_RESET acmag = 1
ac dec 40 1 100meg
let tv_loop = -v(AMP_LOOP)/v(OUT_LOOP)
let tv_reset = -v(AMP_RESET)/v(OUT_RESET)
set voltage_plot = $curplot
alter VINJ_LOOP acmag = 0
alter VINJ_RESET acmag = 0

* CURRENT INJECTION
alter IINJ_LOOP acmag = 1
alter IINJ_RESET acmag = 1
ac dec 40 1 100meg
let ti_loop = i(VINJ_LOOP)/(1 - i(VINJ_LOOP))
let ti_reset = i(VINJ_RESET)/(1 - i(VINJ_RESET))

* LOOP GAIN
* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2).
let t_loop = ({$voltage_plot}.tv_loop*ti_loop - 1)/({$voltage_plot}.tv_loop + ti_loop + 2)
let t_reset = ({$voltage_plot}.tv_reset*ti_reset - 1)/({$voltage_plot}.tv_reset + ti_reset + 2)
let loop_db = db(t_loop)
let loop_deg = cph(t_loop)*180/pi
let reset_db = db(t_reset)
let reset_deg = cph(t_reset)*180/pi
meas ac loop_cross_hz when loop_db=0 fall=last
meas ac loop_phase find loop_deg at=loop_cross_hz
meas ac reset_cross_hz when reset_db=0 fall=last
meas ac reset_phase find reset_deg at=reset_cross_hz
meas ac dc_loop_db find loop_db at=1
let loop_margin_deg = 180 + loop_phase
let reset_margin_deg = 180 + reset_phase
let phase_margin_deg = min(loop_margin_deg, reset_margin_deg)
echo "loop_margin_deg = $&loop_margin_deg"
echo "reset_margin_deg = $&reset_margin_deg"
echo "phase_margin_deg = $&phase_margin_deg"
echo "hp_corner_hz = $hp_value"
echo "lp_corner_hz = $lp_value"
rusage time
.endc
.end
