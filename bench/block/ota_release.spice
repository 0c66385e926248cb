ota_release: steps at OUT when the reset opens and when the fast phase ends, and drift after release

* SUPPLY
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1

* CONTROLS
* Kit inverters give OTA_RST and OTA_FAST their edges, as from the qualifier.
* The reset opens at 20 us and the fast phase ends 25 us later.
VRESET_DRIVE RESET_N 0 pwl(0 0 20u 0 20.001u {vdd})
VFAST_DRIVE FAST_N 0 pwl(0 0 45u 0 45.001u {vdd})
XRESET_INV RESET_N 0 0 VDD VDD OTA_RST sky130_fd_sc_hd__inv_1
XFAST_INV FAST_N 0 0 VDD VDD OTA_FAST sky130_fd_sc_hd__inv_1

* BIAS STUB
* Fixed 250 nA units and an RC-fed VREF in place of lesvane_bias, so that the steps are
* the OTA's own and do not carry the bias block's settling.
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
save v(OUT) v(VREF) v(OTA_RST) v(OTA_FAST)
tran 10n 250u 0 20n
let error = v(OUT) - v(VREF)
meas tran reset_rest avg error from=18u to=19.9u
meas tran released_low min error from=20u to=30u
meas tran released_high max error from=20u to=30u
meas tran fast_rest find error at=44.9u
meas tran slow_low min error from=45u to=70u
meas tran slow_high max error from=45u to=70u
meas tran final_rest avg error from=240u to=250u
meas tran late_low min error from=60u to=250u
meas tran late_high max error from=60u to=250u
let release_step_mv = max(abs(released_low - reset_rest), abs(released_high - reset_rest))*1e3
let fast_step_mv = max(abs(slow_low - fast_rest), abs(slow_high - fast_rest))*1e3
let drift_input_uv = max(abs(late_low - final_rest), abs(late_high - final_rest))*1e6/100
echo "release_step_mv = $&release_step_mv"
echo "fast_step_mv = $&fast_step_mv"
echo "drift_input_uv = $&drift_input_uv"
.endc
.end
