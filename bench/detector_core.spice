Detector core at -56 dBm through the front end, biased by the bias block
.include bench/front_end.spice
.include netlist/lesvane_bias.spice

* SUPPLY AND ENABLE
VDD VDD 0 {vdd}
REN VDD EN 10k

* BIAS, MATCH AND CORE
XBIAS VDD 0 EN VG VREF VBN_DET VBP VBN BIAS_OK lesvane_bias
XFE RFP RFN VG front_end pdbm=-56 ton=1.5u toff=5u
XDET VDD 0 RFP RFN VG VBN_DET VS_SIG VS_REF lesvane_detector

* AMPLIFIER INPUT LOAD
* The input capacitors' far plates share one node, held quiet by 100 pF of MIM to ground.
XCSIG VS_SIG INQ sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCREF VS_REF INQ sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCQUIET INQ 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 m=20

.tran 10n 5u 0 50p

.control
set num_threads=1
save v(VS_SIG) v(VS_REF) v(VG)
run
let vout = v(VS_SIG) - v(VS_REF)
meas tran rest avg vout from=0.5u to=1.5u
meas tran burst avg vout from=4u to=5u
meas tran vg_rest avg v(VG) from=0.5u to=1.5u
let response = (burst - rest)*1e3
echo "response_mv = $&response"
echo "vg_v = $&vg_rest"
rusage time
.endc
.end
