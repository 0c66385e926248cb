ota_open_loop: open-loop gain of the OTA's amplifier, output at rest near VREF

* SUPPLY
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1

* BIAS STUB
* Fixed 250 nA units in place of lesvane_bias, so that the gain is the amplifier's alone.
IBP VBP 0 250n
XBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBN VDD VBN 250n
XBN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VREF_SRC REF_SRC 0 0.75
RREF REF_SRC VREF 20k
CREF VREF 0 2p

* AMPLIFIER
* OUT returns to INN through 1e15 H for the operating point and is open above
* a few uHz; the test signal reaches INN through 1 F.
XAMP VDD 0 VREF INN OUT VBP VBN lesvane_ota_amplifier
LDC OUT INN 1e15
CAC INN DRIVE 1
VDRIVE DRIVE 0 dc 0 ac 1
CLOAD OUT 0 2p

.control
set num_threads=1
save v(OUT) v(INN) v(VREF)
op
let out_rest_mv = (v(OUT) - v(VREF))*1e3
echo "out_rest_mv = $&out_rest_mv"
ac dec 20 0.001 100meg
let gain_db = db(v(OUT)/v(INN))
meas ac open_loop_db find gain_db at=0.1
meas ac unity_hz when gain_db=0
echo "open_loop_gain_db = $&open_loop_db"
echo "unity_gain_hz = $&unity_hz"
.endc
.end
