ota_noise: output noise of the amplifying configuration from 0.1 Hz to 100 kHz, an estimate from .noise

* SUPPLY AND CONTROLS
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1 noisy=0
VLOW LOW 0 0
RRESET LOW OTA_RST 1k noisy=0
RFAST LOW OTA_FAST 1k noisy=0

* BIAS STUB
* Fixed 250 nA units in place of lesvane_bias, and noiseless bench resistors, so that the
* figure holds the OTA with its capacitors alone. The chain's noise bench adds the bias.
IBP VBP 0 250n
XBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBN VDD VBN 250n
XBN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VREF_SRC REF_SRC 0 0.75
RREF REF_SRC VREF 20k noisy=0
CREF VREF 0 2p

* DETECTOR OUTPUTS
VSIG SIG_SRC 0 dc 0.4 ac 1
RSIG SIG_SRC VS_SIG 24k noisy=0
VSREF SREF_SRC 0 0.4
RSREF SREF_SRC VS_REF 24k noisy=0

* OTA
XOTA VDD 0 VS_SIG VS_REF VREF OTA_RST OTA_FAST VBP VBN VBN VDD OUT lesvane_ota
CCOMP OUT 0 20f

.control
set num_threads=1
op
noise v(OUT) VSIG dec 20 0.1 100k
setplot noise2
let out_noise_mv = onoise_total*1e3
let in_noise_uv = inoise_total*1e6
echo "out_noise_mv = $&out_noise_mv"
echo "input_noise_uv = $&in_noise_uv"
.endc
.end
