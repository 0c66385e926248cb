Detector unit device, subthreshold slope

* One finger of the detector pairs with its bulk on its source, drain at 1 V above source.
VD D 0 1.0
VG G 0 0.5
XM D G 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The thermal voltage follows the corner's temperature through this node.
BTEMP celsius 0 V=temper

.control
set num_threads=1
dc VG 0.1 0.8 0.5m
let id = -i(VD)
let ut = 8.617333e-5*(v(celsius) + 273.15)
let nslope = 1/(deriv(ln(id))*ut)
let ncurv = 1/(deriv(ln(deriv(id)))*ut)
meas dc vgs_unit find v(G) when id=250n
meas dc vgs_low find v(G) when id=1n
meas dc n_slope find nslope at=$&vgs_unit
meas dc n_curv find ncurv at=$&vgs_unit
meas dc n_weak find nslope at=$&vgs_low
.endc
.end
