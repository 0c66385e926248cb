Match: differential gate swing against frequency, detector core biased by the bias block
.param lshunt=424n
.include bench/front_end.spice
.include netlist/lesvane_bias.spice

* SUPPLY AND ENABLE
VDD VDD 0 {vdd}
REN VDD EN 10k

* PORT, MATCH AND CORE
* 1 V of AC behind 50 ohm delivers 2.5 mW available, so the swing per volt is the
* gate swing of a -56 dBm burst times sqrt(2.5e-3/2.5e-9).
VPORT PORT 0 dc 0 ac 1
RPORT PORT BALIN 50
XBIAS VDD 0 EN VG VREF VBN_DET VBP VBN BIAS_OK lesvane_bias
XMATCH BALIN RFP RFN VG front_end_match lshunt={lshunt}
XDET VDD 0 RFP RFN VG VBN_DET VS_SIG VS_REF lesvane_detector
XCSIG VS_SIG INQ sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCREF VS_REF INQ sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCQUIET INQ 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 m=20

.control
set num_threads=1
ac lin 401 394e6 474e6
let swing = abs(v(RFP) - v(RFN))*sqrt(2.5e-9/2.5e-3)*1e3
let peak_mv = vecmax(swing)
let at_peak = real(frequency)*(swing ge peak_mv)
let peak_mhz = vecmax(at_peak)*1e-6
echo "peak_mv = $&peak_mv"
meas ac carrier_mv find swing at=433.92e6
echo "carrier_mv = $&carrier_mv"
echo "peak_mhz = $&peak_mhz"
.endc
.end
