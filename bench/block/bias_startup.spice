Bias start-up from the rising edge of EN

.option reltol=1e-4 gmin=1e-15

VSUPPLY vdd 0 {vdd}
VHALF half 0 {vdd/2}

* EN
* A full-swing edge at 5 us, 10 ns long, through 1 kohm.
VEN en_source 0 pwl(0 0 5u 0 5.01u {vdd})
REN en_source en 1k

XDUT vdd 0 en vg vref vbn_det vbp vbn bias_ok lesvane_bias

* LOADS
* Gate and wire estimates for the blocks on each line.
CVG vg 0 1p
CVREF vref 0 0.5p
CVBN vbn 0 0.2p
CVBP vbp 0 0.3p
CDET vbn_det 0 0.1p
XOKLOAD bias_ok 0 0 vdd vdd bias_ok_b sky130_fd_sc_hd__inv_1

.save @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id] i(vsupply) v(vref) v(vg) v(bias_ok) v(vbn) v(vbp) v(vbn_det) v(half)

.control
set num_threads=1
tran 20n 100u

* FINAL VALUES
let reference = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]
meas tran reference_final avg reference from=95u to=100u
meas tran supply_final avg i(vsupply) from=95u to=100u
meas tran down_supply avg i(vsupply) from=3u to=5u
meas tran vref_final avg v(vref) from=95u to=100u
meas tran vg_final avg v(vg) from=95u to=100u
meas tran vbn_final avg v(vbn) from=95u to=100u
meas tran vbp_final avg v(vbp) from=95u to=100u
meas tran vbn_det_final avg v(vbn_det) from=95u to=100u

* SETTLING
* Each time is the last moment the line is outside its band, from the EN edge.
let outside = abs(reference - reference_final) gt 0.05*reference_final
let reference_settle = 1e6*(vecmax(time*outside) - 5u)
let outside_vref = abs(v(vref) - vref_final) gt 10u
let vref_settle = 1e6*(vecmax(time*outside_vref) - 5u)
let outside_vg = abs(v(vg) - vg_final) gt 10u
let vg_settle = 1e6*(vecmax(time*outside_vg) - 5u)

* BIAS_OK
* The first sample above half the supply, the state of the block at that moment, and
* the number of falling edges after it. A BIAS_OK that never rises reads the whole run.
let high = v(bias_ok) gt v(half)
let first = vecmin(time + 1*(1 - high))
let ok_delay = 1e6*(first - 5u)
if first ge 1
  let ok_delay = 100
  let first = 100u
end
meas tran reference_at_ok find reference at=$&first
meas tran vref_at_ok find v(vref) at=$&first
meas tran vg_at_ok find v(vg) at=$&first
let reference_fraction = reference_at_ok/reference_final
let vref_error_mv = 1e3*(vref_at_ok - vref_final)
let vg_error_mv = 1e3*(vg_at_ok - vg_final)
let last = length(high) - 1
let before = length(high) - 2
let falling = high[0,$&before]*(1 - high[1,$&last])
let ok_falls = mean(falling)*length(falling)

let reference_na = 1e9*reference_final
let supply_na = -1e9*supply_final
let down_na = -1e9*down_supply
echo "reference_na = $&reference_na"
echo "supply_na = $&supply_na"
echo "down_current_na = $&down_na"
echo "vref_v = $&vref_final"
echo "vg_v = $&vg_final"
echo "vbn_v = $&vbn_final"
echo "vbp_v = $&vbp_final"
echo "vbn_det_v = $&vbn_det_final"
echo "reference_settle_us = $&reference_settle"
echo "vref_settle_us = $&vref_settle"
echo "vg_settle_us = $&vg_settle"
echo "bias_ok_delay_us = $&ok_delay"
echo "reference_fraction_at_bias_ok = $&reference_fraction"
echo "vref_error_at_bias_ok_mv = $&vref_error_mv"
echo "vg_error_at_bias_ok_mv = $&vg_error_mv"
echo "bias_ok_falls = $&ok_falls"
.endc
.end
