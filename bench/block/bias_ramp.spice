Bias with EN high during a slow supply ramp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../netlist/lesvane_bias.spice
.temp 25
.param vdd=1.8

* SUPPLY RAMP
* 0 to the corner's supply in 1 ms, EN tied to the supply through 1 kohm.
VSUPPLY vdd 0 pwl(0 0 1m {vdd})
REN vdd en 1k

XDUT vdd 0 en vg vref vbn_det vbp vbn bias_ok lesvane_bias
CVG vg 0 1p
CVREF vref 0 0.5p
XOKLOAD bias_ok 0 0 vdd vdd bias_ok_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(bias_ok) v(vref) @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 200n 1.2m

* RELEASE POINT
* BIAS_OK counts as high above half the supply, once the supply exceeds 0.8 V, below
* which the kit buffer has no defined level.
let high = (v(bias_ok) gt 0.5*v(vdd))*(v(vdd) gt 0.8)
let release = vecmin(time + 1*(1 - high))
meas tran vdd_release find v(vdd) at=$&release
meas tran vref_release find v(vref) at=$&release
let reference = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]
meas tran reference_release find reference at=$&release
meas tran reference_end avg reference from=1.1m to=1.2m
let headroom = vdd_release - vref_release
let reference_fraction = reference_release/reference_end
echo "vdd_at_bias_ok_v = $&vdd_release"
echo "headroom_at_bias_ok_v = $&headroom"
echo "reference_fraction_at_bias_ok = $&reference_fraction"
.endc
.end
