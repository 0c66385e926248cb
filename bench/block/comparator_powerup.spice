Comparator power-down leakage and output while the bias comes up

VSUPPLY vdd 0 {vdd}
VBLOCK vdd_block 0 {vdd}

* BIAS STUB
* The stub currents are off for 20 us, so VBN sits at VSS and VBP at VDD as in
* power-down, then ramp to 250 nA over 5 us.
IBN vdd vbn pwl(0 0 20u 0 25u 250n)
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
IBP vbp 0 pwl(0 0 20u 0 25u 250n)
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS AT REST
VREF ref 0 0.75
RREF ref inp 10k
VOUT out 0 0.75
ROUT out inn 10k

XDUT vdd_block 0 inp inn vbp vbn comp lesvane_comparator
XLOAD comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1
CW comp_b 0 2f

.control
set num_threads=1
tran 10n 60u
meas tran down_current avg i(vblock) from=15u to=20u
meas tran comp_down max v(comp) from=1u to=20u
meas tran comp_peak max v(comp) from=20u to=60u
meas tran rest_current avg i(vblock) from=50u to=60u
let down_na = -1e9*down_current
let rest_na = -1e9*rest_current
echo "down_current_na = $&down_na"
echo "comp_down_max_v = $&comp_down"
echo "comp_powerup_max_v = $&comp_peak"
echo "rest_current_na = $&rest_na"
.endc
.end
