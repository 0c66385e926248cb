offset: swing of OUT from rest to the comparator trip
.include bench/front_end.spice

* SUPPLY AND CONTROLS
* The amplifier is released at 50 us and its fast phase ends at 75 us, as the
* qualifier would do it; the ramp starts once OUT has settled.
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VENABLE ENABLE 0 {vdd}
RENABLE ENABLE EN 1k
VRESET RESET_DRIVE 0 pwl(0 {vdd} 50u {vdd} 50.005u 0)
RRESET RESET_DRIVE OTA_RST 1k
VFAST FAST_DRIVE 0 pwl(0 {vdd} 75u {vdd} 75.005u 0)
RFAST FAST_DRIVE OTA_FAST 1k

* RF PORT, SILENT
XRF RFP RFN VG front_end_silent

* CHAIN
XBIAS VDD 0 EN VG VREF VBN_DET VBP VBN BIAS_OK lesvane_bias
XDET VDD 0 RFP RFN VG VBN_DET VS_SIG VS_REF lesvane_detector
XOTA VDD 0 VS_SIG VS_REF VREF OTA_RST OTA_FAST VBP VBN VBN_DET EN OUT lesvane_ota
XCMP VDD 0 VREF OUT VBP VBN COMP lesvane_comparator
XLOAD COMP 0 0 VDD VDD COMP_N sky130_fd_sc_hd__inv_1
XLOADOK BIAS_OK 0 0 VDD VDD BIAS_OK_N sky130_fd_sc_hd__inv_1

* TEST SIGNAL
* A current ramp into the sense pair's source moves VS_SIG up as RF would,
* about 0.45 mV in 60 us, so OUT falls about 0.75 mV/us.
VRAMP RAMP 0 pwl(0 0 100u 0 160u 2.4)
RRAMP RAMP VS_SIG 100meg

.control
set num_threads=1
save v(OUT) v(COMP) v(VDD)
tran 20n 165u
meas tran rest avg v(OUT) from=90u to=100u
meas tran supply avg v(VDD) from=90u to=100u
meas tran trip find v(OUT) when v(COMP)=0.9 rise=1 from=100u
let threshold_mv = (rest - trip)*1e3
echo "threshold_mv = $&threshold_mv"
rusage time
.endc
.end
