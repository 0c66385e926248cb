Comparator thresholds, hysteresis and current

VSUPPLY vdd 0 {vdd}
VBLOCK vdd_block 0 {vdd}
VHALF half 0 {vdd/2}

* BIAS STUB
* Stands in for the bias block: one diode-connected unit on each line, fed at 250 nA.
IBN vdd vbn 250n
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
IBP vbp 0 250n
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
VREF ref 0 0.75
RREF ref inp 10k
VOUT out 0 dc 0.75 ac 1
VSWEEP sweep out pwl(0 0 0.1m 0 25.1m -0.05 25.2m -0.05 50.2m 0)
ROUT sweep inn 10k

XDUT vdd_block 0 inp inn vbp vbn comp lesvane_comparator
XLOAD comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1
CW comp_b 0 2f

.control
set num_threads=1

* CURRENT AT REST AND TRIPPED
op
let rest = -1e9*i(vblock)
set rest_value = $&rest
alter VOUT dc=0.70
op
let tripped = -1e9*i(vblock)
set tripped_value = $&tripped

* THRESHOLDS
* OUT ramps from rest to 50 mV below VREF and back at 2 mV/ms, in place of a DC sweep.
* signoff runs ngspice in HSPICE mode, which solves every DC sweep point from scratch and
* so loses the state of the hysteresis stage. At 20 mV/ms the window reads 0.19 mV wider
* on each side.
alter VOUT dc=0.75
tran 2.5u 50.2m 0 2.5u
meas tran up_time when v(comp)=v(half) rise=1
meas tran out_up find v(sweep) at=up_time
let up = 1000*(0.75 - out_up)
set up_value = $&up
meas tran down_time when v(comp)=v(half) fall=1 td=25.1m
meas tran out_down find v(sweep) at=down_time
let down = 1000*(0.75 - out_down)
set down_value = $&down

* INPUT CAPACITANCE AT INN
ac dec 5 1k 100k
let cin = 1e15*abs(imag(i(vout)[0]))/(2*pi*real(frequency[0]))

echo "threshold_up_mv = $up_value"
echo "threshold_down_mv = $down_value"
let hysteresis = $up_value - $down_value
echo "hysteresis_mv = $&hysteresis"
echo "rest_current_na = $rest_value"
echo "tripped_current_na = $tripped_value"
echo "input_cap_ff = $&cin"
.endc
.end
