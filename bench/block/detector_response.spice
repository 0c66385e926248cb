Detector response to a burst through the front end

.param pdbm=-56
.include bench/front_end.spice
.option reltol=1e-4

* SUPPLY
VDD VDD 0 {vdd}

* BIAS STUBS
* Bench-side stand-ins for the bias block. VBN_DET is one diode-connected unit at 250 nA.
* VG is the proposed replica: one detector finger at 250 nA, bulk on source, stacked on a
* diode-connected unit.
IDET VDD VBN_DET 250n
XMDET VBN_DET VBN_DET 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
IVG VDD VG 250n
XMREP VG VG VGLOW VGLOW sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMHEAD VGLOW VGLOW 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RF AND DETECTOR
XFE RFP RFN VG front_end pdbm={pdbm} ton=2u toff=6u
XDET VDD 0 RFP RFN VG VBN_DET VS_SIG VS_REF lesvane_detector

* OTA INPUT CAPACITORS
* The far plates sit on a quiet 0.75 V node, as on the amplifier's virtual ground.
XCSIG VS_SIG INQ sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCREF VS_REF INQ sky130_fd_pr__cap_mim_m3_1 W=50 L=50
VINQ INQ 0 0.75

* Without the 50 ps limit the error control damps the carrier (2% at reltol 1e-4, over half
* at 1e-3), and the response falls with its square.
.tran 10n 6.2u 0 50p
.save V(VS_SIG) V(VS_REF) V(RFP) V(RFN) V(VG) V(VGLOW)

.control
set num_threads=1
run
let vout = v(VS_SIG) - v(VS_REF)
let vrf = v(RFP) - v(RFN)
meas tran rest avg vout from=1u to=2u
meas tran burst avg vout from=5u to=6u
meas tran swing max vrf from=5u to=6u
meas tran vg_rest avg v(VG) from=1u to=2u
meas tran vs_rest avg v(VS_SIG) from=1u to=2u
let response = (burst - rest)*1e3
let gate = swing*1e3
echo "response_mv = $&response"
echo "gate_swing_mv = $&gate"
echo "vg_v = $&vg_rest"
echo "vs_v = $&vs_rest"
rusage time
.endc
.end
