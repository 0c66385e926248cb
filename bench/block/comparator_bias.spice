Comparator thresholds on the bias block's own lines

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
VSWEEP sweep out pwl(0 0.05 0.1m 0.05 60.1m -0.07 60.2m -0.07 120.2m 0.05)
ROUT sweep inn 10k

XDUT vdd_block 0 inp inn vbp vbn comp lesvane_comparator
XLOAD comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1
CW comp_b 0 2f

.control
set num_threads=1

* THRESHOLDS AGAINST VREF
* OUT ramps from 0.80 V to 0.68 V and back at 2 mV/ms, in place of a DC sweep, which
* signoff's HSPICE mode solves from scratch at every point, losing the latch state.
op
set vref_value = $&v(ref)
tran 2.5u 120.2m 0 2.5u
meas tran up_time when v(comp)=v(half) rise=1
meas tran out_up find v(sweep) at=up_time
let up = 1000*($vref_value - out_up)
set up_value = $&up
* COMP toggles for tens of us at the rising trip at ff, so the falling threshold is
* the first fall after the ramp turns.
meas tran down_time when v(comp)=v(half) fall=1 td=60.1m
meas tran out_down find v(sweep) at=down_time
let down = 1000*($vref_value - out_down)
set down_value = $&down

echo "vref_v = $vref_value"
echo "threshold_up_mv = $up_value"
echo "threshold_down_mv = $down_value"
let hysteresis = $up_value - $down_value
echo "hysteresis_mv = $&hysteresis"
.endc
.end
