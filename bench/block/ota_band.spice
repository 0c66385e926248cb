ota_band: closed-loop corners with OTA_FAST low and high, supply current, and current in power-down

* SUPPLY AND CONTROLS
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VLOW LOW 0 0
VHIGH HIGH 0 {vdd}
RRESET LOW OTA_RST 1k
RFAST_OFF LOW FAST_OFF 1k
RFAST_ON HIGH FAST_ON 1k

* BIAS STUB
* Fixed 250 nA units in place of lesvane_bias keep the bias spread out of the OTA's own
* figures. VREF comes from an ideal source so that the replica's current can be read.
IBP VBP 0 250n
XBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBN VDD VBN 250n
XBN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VREF_SLOW REF_SLOW 0 0.75
VREF_FAST REF_FAST 0 0.75
VREF_DOWN REF_DOWN 0 0.75

* DETECTOR OUTPUTS
VSIG SIG_SRC 0 dc 0.4 ac 1
VSREF SREF_SRC 0 0.4
RSIG_SLOW SIG_SRC SIG_SLOW 24k
RSREF_SLOW SREF_SRC SREF_SLOW 24k
RSIG_FAST SIG_SRC SIG_FAST 24k
RSREF_FAST SREF_SRC SREF_FAST 24k
RSIG_DOWN SREF_SRC SIG_DOWN 24k
RSREF_DOWN SREF_SRC SREF_DOWN 24k

* OTA, SLOW AND FAST
XSLOW VDD 0 SIG_SLOW SREF_SLOW REF_SLOW OTA_RST FAST_OFF VBP VBN VBN VDD OUT_SLOW lesvane_ota
CCOMP_SLOW OUT_SLOW 0 20f
XFAST VDD 0 SIG_FAST SREF_FAST REF_FAST OTA_RST FAST_ON VBP VBN VBN VDD OUT_FAST lesvane_ota
CCOMP_FAST OUT_FAST 0 20f

* OTA, POWERED DOWN
* Its own supply, with VBP at VDD and VBN, VBN_DET and EN at VSS as the chain
* leaves them.
VDOWN VDD_DOWN 0 {vdd}
XDOWN VDD_DOWN 0 SIG_DOWN SREF_DOWN REF_DOWN OTA_RST FAST_OFF VDD_DOWN 0 0 0 OUT_DOWN lesvane_ota

.control
set num_threads=1
op
let supply_ua = (-i(VSUPPLY) - 0.5u)*1e6/2
let vref_slow_na = -i(VREF_SLOW)*1e9
let vref_fast_na = -i(VREF_FAST)*1e9
let down_na = -i(VDOWN)*1e9
set supply_value = "$&supply_ua"
set vref_slow_value = "$&vref_slow_na"
set vref_fast_value = "$&vref_fast_na"
set down_value = "$&down_na"
ac dec 40 1 10meg
let slow_db = vdb(OUT_SLOW)
let fast_db = vdb(OUT_FAST)
meas ac slow_peak max slow_db
meas ac fast_peak max fast_db
let slow_edge = slow_peak - 3
let fast_edge = fast_peak - 3
meas ac slow_hp when slow_db=slow_edge rise=1
meas ac slow_lp when slow_db=slow_edge fall=last
meas ac fast_hp when fast_db=fast_edge rise=1
echo "slow_hp_hz = $&slow_hp"
echo "slow_lp_hz = $&slow_lp"
echo "fast_hp_hz = $&fast_hp"
echo "fast_peak_db = $&fast_peak"
echo "supply_ua = $supply_value"
echo "vref_slow_na = $vref_slow_value"
echo "vref_fast_na = $vref_fast_value"
echo "down_na = $down_value"
.endc
.end
