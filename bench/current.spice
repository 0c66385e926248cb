current: supply current of each block, listening and in power-down, with the clock running
.include netlist/lesvane.spice
.include bench/front_end.spice

* SUPPLY
* Each block takes its supply through its own zero-volt source, which reads its current.
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VBIAS VDD VDD_BIAS 0
VDETECTOR VDD VDD_DETECTOR 0
VOTA VDD VDD_OTA 0
VCOMPARATOR VDD VDD_COMPARATOR 0
VQUALIFIER VDD VDD_QUALIFIER 0

* ENABLE AND CLOCK
VENABLE ENABLE 0 pwl(0 0 1u 0 1.005u {vdd} 130u {vdd} 130.005u 0)
RENABLE ENABLE EN 1k
VCLOCK CLOCK 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
RCLOCK CLOCK CLK 200

* RF PORT, SILENT
XRF RFP RFN VG front_end_silent

* MACRO WITH ITS SYNTHESISED QUALIFIER
* The blocks are joined as in lesvane_analog and lesvane, each on its own supply.
XBIAS VDD_BIAS 0 EN VG VREF VBN_DET VBP VBN BIAS_OK lesvane_bias
XDET VDD_DETECTOR 0 RFP RFN VG VBN_DET VS_SIG VS_REF lesvane_detector
XOTA VDD_OTA 0 VS_SIG VS_REF VREF OTA_RST OTA_FAST VBP VBN VBN_DET EN OUT lesvane_ota
XCMP VDD_COMPARATOR 0 VREF OUT VBP VBN COMP lesvane_comparator
XQUAL VDD_QUALIFIER 0 CLK EN BIAS_OK COMP OTA_RST OTA_FAST WAKE lesvane_qualifier
* pin and wiring load of WAKE
CWAKE WAKE 0 20f

.control
set num_threads=1
save i(VSUPPLY) i(VBIAS) i(VDETECTOR) i(VOTA) i(VCOMPARATOR) i(VQUALIFIER) v(OTA_FAST)
tran 20n 180u

* The listening window opens after the fast phase ends (about 99 us at tt), so
* that it holds the settled chain and 15 clock cycles; power-down is read 20 to
* 50 us after EN falls, with the clock still running. The synthesised logic
* keeps reltol 1e-4: at 1e-3 its flops lost their state.
meas tran listen avg i(VSUPPLY) from=110u to=125u
meas tran down avg i(VSUPPLY) from=150u to=180u
let listen_ua = -listen*1e6
meas tran fast_end when v(OTA_FAST)=0.9 fall=1
let fast_end_us = fast_end*1e6
echo "fast_end_us = $&fast_end_us"
* A fast phase that reaches into the window reads as 1 mA, so that it fails.
if fast_end_us gt 105
  let listen_ua = 1000
end
let down_na = -down*1e9
echo "listen_ua = $&listen_ua"
echo "down_na = $&down_na"

* EACH BLOCK
meas tran bias_listen avg i(VBIAS) from=110u to=125u
meas tran detector_listen avg i(VDETECTOR) from=110u to=125u
meas tran ota_listen avg i(VOTA) from=110u to=125u
meas tran comparator_listen avg i(VCOMPARATOR) from=110u to=125u
meas tran qualifier_listen avg i(VQUALIFIER) from=110u to=125u
meas tran bias_down avg i(VBIAS) from=150u to=180u
meas tran detector_down avg i(VDETECTOR) from=150u to=180u
meas tran ota_down avg i(VOTA) from=150u to=180u
meas tran comparator_down avg i(VCOMPARATOR) from=150u to=180u
meas tran qualifier_down avg i(VQUALIFIER) from=150u to=180u
let bias_ua = bias_listen*1e6
let detector_ua = detector_listen*1e6
let ota_ua = ota_listen*1e6
let comparator_ua = comparator_listen*1e6
let qualifier_ua = qualifier_listen*1e6
let bias_down_na = bias_down*1e9
let detector_down_na = detector_down*1e9
let ota_down_na = ota_down*1e9
let comparator_down_na = comparator_down*1e9
let qualifier_down_na = qualifier_down*1e9
echo "bias_ua = $&bias_ua"
echo "detector_ua = $&detector_ua"
echo "ota_ua = $&ota_ua"
echo "comparator_ua = $&comparator_ua"
echo "qualifier_ua = $&qualifier_ua"
echo "bias_down_na = $&bias_down_na"
echo "detector_down_na = $&detector_down_na"
echo "ota_down_na = $&ota_down_na"
echo "comparator_down_na = $&comparator_down_na"
echo "qualifier_down_na = $&qualifier_down_na"
rusage time
.endc
.end
