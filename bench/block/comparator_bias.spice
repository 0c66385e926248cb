Comparator thresholds on the bias block's own lines

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../netlist/lesvane_comparator.spice
.include ../../netlist/lesvane_bias.spice
.temp 25
.param vdd=1.8

VSUPPLY vdd 0 {vdd}
VBLOCK vdd_block 0 {vdd}
VHALF half 0 {vdd/2}

* BIAS
VEN en 0 {vdd}
XBIAS vdd 0 en vg ref vbn_det vbp vbn bias_ok lesvane_bias
CVG vg 0 1p

* INPUTS
RREF ref inp 10k
VOUT out 0 dc 0.75 ac 1
ROUT out inn 10k

XDUT vdd_block 0 inp inn vbp vbn comp lesvane_comparator
XLOAD comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1
CW comp_b 0 2f

.control
set num_threads=1

* THRESHOLDS AGAINST VREF
op
set vref_value = $&v(ref)
dc VOUT 0.80 0.65 -0.00005
meas dc out_up when v(comp)=v(half) cross=1
let up = 1000*($vref_value - out_up)
set up_value = $&up
dc VOUT 0.65 0.80 0.00005
meas dc out_down when v(comp)=v(half) cross=1
let down = 1000*($vref_value - out_down)
set down_value = $&down

echo "vref_v = $vref_value"
echo "threshold_up_mv = $up_value"
echo "threshold_down_mv = $down_value"
let hysteresis = $up_value - $down_value
echo "hysteresis_mv = $&hysteresis"
.endc
.end
