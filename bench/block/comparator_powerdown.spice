Comparator current and output after EN falls, on the bias block's own lines

VSUPPLY vdd 0 {vdd}
VBLOCK vdd_block 0 {vdd}

* BIAS
* EN falls at 40 us through 1 kohm with a 5 ns edge, after the block has started.
VEN en_source 0 pwl(0 {vdd} 40u {vdd} 40.005u 0)
REN en_source en 1k
XBIAS vdd 0 en vg ref vbn_det vbp vbn bias_ok lesvane_bias
CVG vg 0 1p

* INPUTS AT REST
* In power-down the OTA ties OUT to VREF.
RREF ref inp 10k
RSHORT ref inn 10k

XDUT vdd_block 0 inp inn vbp vbn comp lesvane_comparator
XLOAD comp 0 0 vdd vdd comp_b sky130_fd_sc_hd__inv_1
CW comp_b 0 2f

.control
set num_threads=1
tran 20n 140u 0 200n
meas tran run_current avg i(vblock) from=30u to=40u
meas tran early_down avg i(vblock) from=60u to=90u
meas tran late_down avg i(vblock) from=110u to=140u
meas tran comp_down max v(comp) from=41u to=140u
let run_na = -1e9*run_current
let early_na = -1e9*early_down
let late_na = -1e9*late_down
echo "run_current_na = $&run_na"
echo "down_20_50us_na = $&early_na"
echo "down_70_100us_na = $&late_na"
echo "comp_down_max_v = $&comp_down"
rusage time
.endc
.end
