block runs for the chain model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/front_end.spice
.options sparse

* DETECTOR DRIVE
* The gates are driven at 20 mV and 100 mV differential peak, near the swing at
* -56 dBm and at -40 dBm, where square law ends, and at a twentieth of the carrier,
* where the source node still holds its level over a cycle. At 21.696 MHz and
* 1.84 ns steps the response at tt was 0.1% below that of a drive at 433.92 MHz
* with 46 ps steps, for a thirtieth of the CPU. At 4.34 MHz it read 7% low.
.param drive_hz=21.696meg

* SUPPLY AND CONTROLS
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VENABLE ENABLE 0 {vdd}
RENABLE ENABLE EN 1k
VLOW LOW 0 0
RRESET LOW OTA_RST 1k
VFAST FAST_DRIVE 0 0
RFAST FAST_DRIVE OTA_FAST 1k

* CHAIN
* One instance of each block, so that every figure below belongs to the same
* mismatch draw.
XBIAS VDD 0 EN VG VREF VBN_DET VBP VBN BIAS_OK lesvane_bias
XDET VDD 0 RFP RFN VG VBN_DET VS_SIG VS_REF lesvane_detector
XOTA VDD 0 VS_SIG VS_REF VREF OTA_RST OTA_FAST VBP VBN VBN_DET EN OUT lesvane_ota
XCMP VDD 0 CMP_REF OUT VBP VBN COMP lesvane_comparator
XLOAD COMP 0 0 VDD VDD COMP_N sky130_fd_sc_hd__inv_1
XLOADOK BIAS_OK 0 0 VDD VDD BIAS_OK_N sky130_fd_sc_hd__inv_1

* GATE DRIVE
VENV ENV 0 PWL(0 0 1u 0)
BRFP RFP 0 V = v(VG) + 0.5*v(ENV)*sin(2*pi*drive_hz*time)
BRFN RFN 0 V = v(VG) - 0.5*v(ENV)*sin(2*pi*drive_hz*time)

* COMPARATOR REFERENCE
* VSHIFT raises the comparator's reference input, which trips it as a fall of OUT
* by the same amount would. It starts as the threshold ramp and is set to a step
* for the delay.
VSHIFT CMP_REF VREF dc 0 pwl(0 0 2u 0 74u 36m 76u 36m 148u 0)

* AMPLIFIER TEST CURRENT
IAC 0 VS_SIG dc 0 ac 1n

* FRONT END ON A SECOND DETECTOR
* Only its gate load matters here: the match's gain from the port to the gates.
VPORT PORT 0 dc 0 ac 1
RPORT PORT BALIN 50
XMATCH BALIN FE_RFP FE_RFN VG front_end_match
XDETFE VDD 0 FE_RFP FE_RFN VG VBN_DET FE_VS_SIG FE_VS_REF lesvane_detector

.control
set num_threads=1

* OPERATING POINT, RELEASED
op
let vref_v = v(VREF)
let vdd_v = v(VDD)
set vdd_value = "$&vdd_v"
let out_offset_mv = (v(OUT) - v(VREF))*1e3
echo "vref_v = $&vref_v"
echo "out_offset_mv = $&out_offset_mv"

* FRONT END
ac lin 1 433.92meg 433.92meg
let gfe = abs(v(FE_RFP) - v(FE_RFN))
echo "gfe = $&gfe"

* AMPLIFIER, SLOW MODE
ac dec 40 10 1meg
let gain_db = vdb(OUT) - vdb(VS_SIG, VS_REF)
meas ac gain_peak_db max gain_db
let edge_db = gain_peak_db - 3
meas ac f_hp when gain_db=edge_db rise=1
meas ac f_lp when gain_db=edge_db fall=last
echo "gain_db = $&gain_peak_db"
echo "f_hp_hz = $&f_hp"
echo "f_lp_hz = $&f_lp"

* OUTPUT NOISE
* onoise_spectrum is written for the model's white and flicker fit.
noise v(OUT) IAC dec 10 100 100k
let out_noise_mv = onoise_total*1e3
echo "out_noise_mv = $&out_noise_mv"
setplot previous
wrdata noise_spectrum.txt onoise_spectrum

* AMPLIFIER, FAST MODE
alter VFAST dc=$vdd_value
ac dec 40 10 1meg
let gain_fast_db = vdb(OUT) - vdb(VS_SIG, VS_REF)
meas ac fast_peak_db max gain_fast_db
let fast_edge_db = fast_peak_db - 3
meas ac f_hp_fast when gain_fast_db=fast_edge_db rise=1
echo "f_hp_fast_hz = $&f_hp_fast"
alter VFAST dc=0

* COMPARATOR THRESHOLDS
* A slow ramp of the reference, up and back down, at 0.5 mV/us. A DC sweep of the
* latched comparator needed gmin stepping at every point.
save v(COMP) v(CMP_REF) v(VREF)
tran 200n 148u 0 200n
let shift = v(CMP_REF) - v(VREF)
meas tran shift_up find shift when v(COMP)=0.9 rise=1
meas tran shift_down find shift when v(COMP)=0.9 fall=1
let step_v = shift_up + 5m
let threshold_mv = shift_up*1e3
let hysteresis_mv = (shift_up - shift_down)*1e3
set step_value = "$&step_v"
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* COMPARATOR DELAY AND DETECTOR LEVELS
* The comparator's reference steps 5 mV past its trip at 0.2 us, before the
* amplified detector output reaches the comparator. The gate drive starts at 1 us.
alter @VSHIFT[pwl] = [ 0 0 0.2u 0 0.201u $step_value ]
alter @VENV[pwl] = [ 0 0 1u 0 1.1u 20m 2.1u 20m 2.2u 100m 3.2u 100m ]
save v(VS_SIG) v(VS_REF) v(RFP) v(RFN) v(COMP)
tran 2n 3.2u 0 1.84n
let vd = v(VS_SIG) - v(VS_REF)
let vgate = v(RFP) - v(RFN)
meas tran vd_rest avg vd from=0.5u to=1u
meas tran vd_low avg vd from=1.8u to=2.1u
meas tran vd_high avg vd from=2.9u to=3.2u
meas tran swing_low pp vgate from=1.8u to=2.1u
meas tran swing_high pp vgate from=2.9u to=3.2u
let vd_63 = vd_rest + 0.632*(vd_low - vd_rest)
meas tran t_det when vd=vd_63 rise=1 from=1u
meas tran t_comp when v(COMP)=0.9 rise=1 from=0.1u
let response_low_mv = (vd_low - vd_rest)*1e3
let response_high_mv = (vd_high - vd_rest)*1e3
let gate_low_mv = swing_low*0.5e3
let gate_high_mv = swing_high*0.5e3
let tau_det_ns = (t_det - 1.05u)*1e9
let comp_delay_ns = (t_comp - 0.2u)*1e9
echo "response_low_mv = $&response_low_mv"
echo "response_high_mv = $&response_high_mv"
echo "gate_low_mv = $&gate_low_mv"
echo "gate_high_mv = $&gate_high_mv"
echo "tau_det_ns = $&tau_det_ns"
echo "comp_delay_ns = $&comp_delay_ns"
rusage time
.endc
.end
