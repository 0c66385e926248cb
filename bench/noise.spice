noise: output noise of the released chain, an estimate from .noise
.include bench/front_end.spice
.include netlist/lesvane.spice
.options sparse

* SUPPLY AND CONTROLS
VSUPPLY SUPPLY 0 dc {vdd} ac 1
RSUPPLY SUPPLY VDD 1
VENABLE ENABLE 0 {vdd}
RENABLE ENABLE EN 1k
VRESET RESET_DRIVE 0 0
RRESET RESET_DRIVE OTA_RST 1k
VFAST FAST_DRIVE 0 0
RFAST FAST_DRIVE OTA_FAST 1k

* RF PORT, SILENT
XRF RFP RFN VG front_end pdbm=-56 ton=1 toff=1.1

* CHAIN
XMACRO VDD 0 RFP RFN VG EN OTA_RST OTA_FAST COMP BIAS_OK lesvane_analog
XLOAD COMP 0 0 VDD VDD COMP_N sky130_fd_sc_hd__inv_1
XLOADOK BIAS_OK 0 0 VDD VDD BIAS_OK_N sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* ngspice devices are silent in transient, so this figure is a small-signal
* estimate around the released operating point, 0.1 to 100 kHz.
* The points-per-summary argument adds each device's integrated contribution to
* the noise2 plot, which is written beside the run for the split by device.
noise v(XMACRO.OUT) VSUPPLY dec 20 100 100k 1
setplot noise2
print all > noise_split.txt
let out_noise_mv = onoise_total*1e3
echo "out_noise_mv = $&out_noise_mv"
rusage time
.endc
.end
