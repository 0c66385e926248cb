Detector output noise with the front end

.include bench/front_end.spice

* SUPPLY
VDD VDD 0 {vdd} ac 1

* BIAS STUBS
* Bench-side stand-ins for the bias block, as in detector_response.
IDET VDD VBN_DET 250n
XMDET VBN_DET VBN_DET 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
IVG VDD VG 250n
XMREP VG VG VGLOW VGLOW sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMHEAD VGLOW VGLOW 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RF PORT QUIET AND DETECTOR
XFE RFP RFN VG front_end pdbm=-56 ton=1 toff=2
XDET VDD 0 RFP RFN VG VBN_DET VS_SIG VS_REF lesvane_detector

* OTA INPUT CAPACITORS
XCSIG VS_SIG INQ sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCREF VS_REF INQ sky130_fd_pr__cap_mim_m3_1 W=50 L=50
VINQ INQ 0 0.75

.control
set num_threads=1
noise v(VS_SIG,VS_REF) VDD dec 20 1k 20k
setplot noise2
let band_uv = onoise_total*1e6
echo "noise_1k_20k_uv = $&band_uv"
setplot noise1
noise v(VS_SIG,VS_REF) VDD dec 20 100 100k
setplot noise4
let wide_uv = onoise_total*1e6
echo "noise_100_100k_uv = $&wide_uv"
.endc
.end
