Bias with EN tied to a fast supply ramp

.param t_ramp=10u
.option reltol=1e-4 gmin=1e-15

* SUPPLY RAMP
* 0 to the corner's supply in t_ramp, EN tied to the supply through 1 kohm.
VSUPPLY vdd 0 pwl(0 0 {t_ramp} {vdd})
REN vdd en 1k

XDUT vdd 0 en vg vref vbn_det vbp vbn bias_ok lesvane_bias

* LOADS
CVG vg 0 1p
CVREF vref 0 0.5p
CVBN vbn 0 0.2p
CVBP vbp 0 0.3p
CDET vbn_det 0 0.1p
XOKLOAD bias_ok 0 0 vdd vdd bias_ok_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(bias_ok) v(vref) v(vg) i(vsupply) @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
let ramp_end = 10e-6
let stop = ramp_end + 100u
tran 20n $&stop

* FINAL VALUES
let reference = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]
let final_start = ramp_end + 95u
meas tran reference_final avg reference from=$&final_start to=$&stop
meas tran vref_final avg v(vref) from=$&final_start to=$&stop
meas tran vg_final avg v(vg) from=$&final_start to=$&stop
meas tran supply_final avg i(vsupply) from=$&final_start to=$&stop

* SETTLING
* From the end of the ramp, where VDD and EN are both up. A line that is already in its
* band there reads zero.
let outside = abs(reference - reference_final) gt 0.05*reference_final
let reference_settle = 1e6*(vecmax(time*outside) - ramp_end)
let outside_vref = abs(v(vref) - vref_final) gt 10u
let vref_settle = 1e6*(vecmax(time*outside_vref) - ramp_end)
let outside_vg = abs(v(vg) - vg_final) gt 10u
let vg_settle = 1e6*(vecmax(time*outside_vg) - ramp_end)
if reference_settle lt 0
  let reference_settle = 0
end
if vref_settle lt 0
  let vref_settle = 0
end
if vg_settle lt 0
  let vg_settle = 0
end

* RELEASE POINT
* BIAS_OK counts as high above half the supply, once the supply exceeds 0.8 V, below
* which the kit inverters have no defined level. A BIAS_OK that never rises reads zero.
let high = (v(bias_ok) gt 0.5*v(vdd))*(v(vdd) gt 0.8)
let release = vecmin(time + 1*(1 - high))
if release ge 1
  let release = stop
end
meas tran vdd_release find v(vdd) at=$&release
meas tran vref_release find v(vref) at=$&release
meas tran vg_release find v(vg) at=$&release
meas tran reference_release find reference at=$&release
let headroom = vdd_release - vref_release
let reference_fraction = reference_release/reference_final
let vg_error_mv = 1e3*(vg_release - vg_final)
let last = length(high) - 1
let before = length(high) - 2
let falling = high[0,$&before]*(1 - high[1,$&last])
let ok_falls = mean(falling)*length(falling)
let supply_na = -1e9*supply_final
echo "vdd_at_bias_ok_v = $&vdd_release"
echo "headroom_at_bias_ok_v = $&headroom"
echo "reference_fraction_at_bias_ok = $&reference_fraction"
echo "vg_error_at_bias_ok_mv = $&vg_error_mv"
echo "bias_ok_falls = $&ok_falls"
echo "reference_settle_us = $&reference_settle"
echo "vref_settle_us = $&vref_settle"
echo "vg_settle_us = $&vg_settle"
echo "supply_na = $&supply_na"
.endc
.end
