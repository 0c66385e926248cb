offset spread of the chain's threshold at one corner, one mismatch draw
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/front_end.spice
.options sparse

* SUPPLY AND CONTROLS
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VENABLE ENABLE 0 {vdd}
RENABLE ENABLE EN 1k
VLOW LOW 0 0
RRESET LOW OTA_RST 1k
RFAST LOW OTA_FAST 1k

* CHAIN WITHOUT RF
XRF RFP RFN VG front_end_silent
XBIAS VDD 0 EN VG VREF VBN_DET VBP VBN BIAS_OK lesvane_bias
XDET VDD 0 RFP RFN VG VBN_DET VS_SIG VS_REF lesvane_detector
XOTA VDD 0 VS_SIG VS_REF VREF OTA_RST OTA_FAST VBP VBN VBN_DET EN OUT lesvane_ota
XCMP VDD 0 CMP_REF OUT VBP VBN COMP lesvane_comparator
XLOAD COMP 0 0 VDD VDD COMP_N sky130_fd_sc_hd__inv_1

* THRESHOLD RAMP
* The comparator's reference input is ramped above VREF at 0.5 mV/us, as in
* model/block_runs.spice.
VSHIFT CMP_REF VREF pwl(0 0 2u 0 74u 36m)

.control
set num_threads=1
save v(COMP) v(CMP_REF) v(VREF)
tran 200n 74u 0 200n
let shift = v(CMP_REF) - v(VREF)
meas tran shift_up find shift when v(COMP)=0.9 rise=1
let threshold_mv = shift_up*1e3
echo "threshold_mv = $&threshold_mv"
rusage time
.endc
.end
