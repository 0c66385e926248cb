startup: bias start-up and OTA settling from enable
.include bench/front_end.spice
.include tb/qualifier_cosim.spice

* SUPPLY, ENABLE AND CLOCK
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VENABLE ENABLE 0 pwl(0 0 10u 0 10.005u {vdd})
RENABLE ENABLE EN 1k
VCLOCK CLOCK 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
RCLOCK CLOCK CLK 200

* CHAIN UNDER TEST
* The bias block takes its supply through VPROBE, which reads its current.
XRF RFP RFN VG front_end_silent
VPROBE VDD VDD_BIAS 0

* CURRENT MONITOR
* The probe current into 1 Mohm and 0.5 pF, 1 V per uA through a 0.5 us
* first-order filter, so that the few-ns spikes of each clock edge are not read
* as a bias still starting.
FMONITOR 0 MONITOR_FILTERED VPROBE 1
RMONITOR MONITOR_FILTERED 0 1meg
CMONITOR MONITOR_FILTERED 0 0.5p
XBIAS VDD_BIAS 0 EN VG VREF VBN_DET VBP VBN BIAS_OK lesvane_bias
XDET VDD 0 RFP RFN VG VBN_DET VS_SIG VS_REF lesvane_detector
XOTA VDD 0 VS_SIG VS_REF VREF OTA_RST OTA_FAST VBP VBN VBN_DET EN OUT lesvane_ota
XCMP VDD 0 VREF OUT VBP VBN COMP lesvane_comparator
XQUAL VDD 0 CLK EN BIAS_OK COMP OTA_RST OTA_FAST WAKE qualifier_cosim
CWAKE WAKE 0 20f

* STARTED TWIN
* A copy enabled at 0.1 us and kicked by the bench gives the expected started
* bias current and the amplifier's DC rest. The kick pulls 2 uA from its VBP
* line for 0.3 us, so the twin starts whether or not its own start-up circuit
* works, and the expectation never depends on that circuit. Its amplifier is
* held in reset, where OUT rests at VREF plus the input offset as it does at DC
* once released, and from 1 us in the slow mode, where its pseudo-resistor
* replica draws what it draws in the released chain. Both modes start as in the
* chain under test, so the two share one operating point at time zero.
VPROBE_TWIN VDD VDD_BIAS_TWIN 0
VENABLE_TWIN ENABLE_TWIN 0 pwl(0 0 0.1u 0 0.105u {vdd})
RENABLE_TWIN ENABLE_TWIN EN_TWIN 1k
IKICK_TWIN VBP_TWIN 0 pwl(0 0 0.2u 0 0.21u 2u 0.5u 2u 0.51u 0)
XBIAS_TWIN VDD_BIAS_TWIN 0 EN_TWIN VG_TWIN VREF_TWIN VBN_DET_TWIN VBP_TWIN VBN_TWIN BIAS_OK_TWIN lesvane_bias
XRF_TWIN RFP_TWIN RFN_TWIN VG_TWIN front_end_silent
XDET_TWIN VDD 0 RFP_TWIN RFN_TWIN VG_TWIN VBN_DET_TWIN VS_SIG_TWIN VS_REF_TWIN lesvane_detector
RRESET_TWIN VDD OTA_RST_TWIN 1k
VFAST_TWIN FAST_TWIN 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
RFAST_TWIN FAST_TWIN OTA_FAST_TWIN 1k
XOTA_TWIN VDD 0 VS_SIG_TWIN VS_REF_TWIN VREF_TWIN OTA_RST_TWIN OTA_FAST_TWIN VBP_TWIN VBN_TWIN VBN_DET_TWIN EN_TWIN OUT_TWIN lesvane_ota
XCMP_TWIN VDD 0 VREF_TWIN OUT_TWIN VBP_TWIN VBN_TWIN COMP_TWIN lesvane_comparator
XLOAD_TWIN COMP_TWIN 0 0 VDD VDD COMP_N_TWIN sky130_fd_sc_hd__inv_1
XLOADOK_TWIN BIAS_OK_TWIN 0 0 VDD VDD BIAS_OK_N_TWIN sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* No carrier here, so reltol 1e-3 serves: the figures read as at 1e-4, and the
* Newton loop no longer stalls on the clock edges (design notes).
option reltol=1e-3
save v(MONITOR_FILTERED) i(VPROBE_TWIN) v(OUT) v(OUT_TWIN) v(OTA_RST) v(VDD)
* A 200 ns step ceiling; clock edges and the carrier set shorter steps where needed.
tran 20n 150u 0 200n

* BIAS START
* The last time the filtered bias current was more than 5% from the twin's,
* counted from EN; a bias still off at the end reads the whole run, 140 us.
meas tran expected avg i(VPROBE_TWIN) from=140u to=150u
let off = abs(v(MONITOR_FILTERED) - expected*1e6) gt 0.05*abs(expected*1e6)
let bias_start_us = (vecmax(time*off) - 10e-6)*1e6
echo "bias_start_us = $&bias_start_us"
let expected_ua = abs(expected)*1e6
echo "bias_expected_ua = $&expected_ua"

* OTA SETTLING
* OUT must stay within 2 mV of the twin's DC rest; if OTA_RST never
* falls, the figure reads the whole run.
meas tran supply avg v(VDD) from=0 to=10u
meas tran resting avg v(OUT_TWIN) from=140u to=150u
let away = abs(v(OUT) - resting) gt 2e-3
let held = v(OTA_RST) gt supply/2
let ota_settle_us = (vecmax(time*((away + held) gt 0)) - 10e-6)*1e6
if vecmax(time*held) gt 149e-6
  let ota_settle_us = 140
end
echo "ota_settle_us = $&ota_settle_us"
rusage time
.endc
.end
