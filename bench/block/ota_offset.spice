ota_offset: output offset of the amplifying configuration, OUT against VREF at DC

* SUPPLY AND CONTROLS
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VLOW LOW 0 0
RRESET LOW OTA_RST 1k
RFAST LOW OTA_FAST 1k

* BIAS STUB
* Fixed 250 nA units in place of lesvane_bias, so that each sample holds the OTA's own
* mismatch. The chain's offset bench adds the bias block's.
IBP VBP 0 250n
XBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBN VDD VBN 250n
XBN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VREF_SRC REF_SRC 0 0.75
RREF REF_SRC VREF 20k
CREF VREF 0 2p

* DETECTOR OUTPUTS
VSIG SIG_SRC 0 0.4
RSIG SIG_SRC VS_SIG 24k
VSREF SREF_SRC 0 0.4
RSREF SREF_SRC VS_REF 24k

* OTA
XOTA VDD 0 VS_SIG VS_REF VREF OTA_RST OTA_FAST VBP VBN VBN VDD OUT lesvane_ota
CCOMP OUT 0 20f

.control
set num_threads=1
op
let output_offset_mv = (v(OUT) - v(VREF))*1e3
let supply_ua = -i(VSUPPLY)*1e6
echo "output_offset_mv = $&output_offset_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
