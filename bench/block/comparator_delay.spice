Comparator delay for 5 mV past each threshold

VSUPPLY vdd 0 {vdd}
VHALF half 0 {vdd/2}

* BIAS STUB
* Stands in for the bias block: one diode-connected unit on each line, fed at 250 nA.
IBN vdd vbn 250n
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
IBP vbp 0 250n
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
* OUT starts at rest (equal to VREF), steps to 5 mV past the rising threshold,
* then to 5 mV short of the falling one. Edges are 100 ns through 10 kohm. The
* source first holds the slow ramp that finds the thresholds.
VREF ref 0 0.75
RREF ref inp 10k
VOUT out 0 0.75
VSTEP out_step out pwl(0 0 0.1m 0 25.1m -0.05 25.2m -0.05 50.2m 0)
ROUT out_step inn 10k

XDUT vdd 0 inp inn vbp vbn comp lesvane_comparator
XLOAD comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1
CW comp_b 0 2f

.control
set num_threads=1

* THRESHOLDS AT THIS CORNER
* A 2 mV/ms ramp to 50 mV below VREF and back, in place of a DC sweep, which signoff's
* HSPICE mode solves from scratch at every point, losing the latch state.
tran 2.5u 50.2m 0 2.5u
meas tran up_time when v(comp)=v(half) rise=1
meas tran out_up find v(out_step) at=up_time
set up_value = $&out_up
meas tran down_time when v(comp)=v(half) fall=1 td=25.1m
meas tran out_down find v(out_step) at=down_time
set down_value = $&out_down

* STEPS
let high = $up_value - 0.005 - 0.75
let low = $down_value + 0.005 - 0.75
set high_value = $&high
set low_value = $&low
alter @VSTEP[pwl] = [ 0 0 10u 0 10.1u $high_value 30u $high_value 30.1u $low_value ]
tran 5n 50u
meas tran rise_cross when v(inn)=$up_value fall=1
meas tran rise_out when v(comp)=v(half) rise=1
meas tran fall_cross when v(inn)=$down_value rise=1
meas tran fall_out when v(comp)=v(half) fall=1
let rise_delay = 1e6*(rise_out - rise_cross)
let fall_delay = 1e6*(fall_out - fall_cross)
echo "delay_rise_us = $&rise_delay"
echo "delay_fall_us = $&fall_delay"
.endc
.end
