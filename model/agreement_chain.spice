agreement: OUT of the transistor chain through a burst at -56 dBm
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/lesvane.spice
.include @ROOT@/bench/front_end.spice

* SUPPLY AND CONTROLS
* The amplifier is released at 50 us and its fast phase ends at 75 us, as the
* qualifier would do it, so that no XSPICE element sets the time step.
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VENABLE ENABLE 0 {vdd}
RENABLE ENABLE EN 1k
VRESET RESET_DRIVE 0 pwl(0 {vdd} 50u {vdd} 50.005u 0)
RRESET RESET_DRIVE OTA_RST 1k
VFAST FAST_DRIVE 0 pwl(0 {vdd} 75u {vdd} 75.005u 0)
RFAST FAST_DRIVE OTA_FAST 1k

* CHAIN AND BURST
XRF RFP RFN VG front_end pdbm=@PDBM@ ton=@START_US@u toff=200u
XMACRO VDD 0 RFP RFN VG EN OTA_RST OTA_FAST COMP BIAS_OK lesvane_analog
XLOAD COMP 0 0 VDD VDD COMP_N sky130_fd_sc_hd__inv_1
XLOADOK BIAS_OK 0 0 VDD VDD BIAS_OK_N sky130_fd_sc_hd__inv_1

.control
set num_threads=1
* The carrier sets the step through the whole burst. At reltol 1e-4 the chain
* read OUT 5.5% low at the band-pass peak. At 3e-5 it reads within 1.1% of 1e-5
* at the peak and at 6 us, for three quarters of the CPU. chgtol 1e-12 keeps the
* match inductors' tolerance from vanishing where their flux crosses zero.
option reltol=3e-5 chgtol=1e-12
save v(XMACRO.OUT)
tran 20n @STOP_US@u 0 200n
rusage time

* OUT on the 20 ns grid for model/characterise.py
linearize v(XMACRO.OUT)
wrdata out.txt v(XMACRO.OUT)
.endc
.end
