current: supply current listening and in power-down, with the clock running
.include netlist/lesvane.spice
.include bench/front_end.spice

* SUPPLY
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1

* ENABLE AND CLOCK
VENABLE ENABLE 0 pwl(0 0 1u 0 1.005u {vdd} 130u {vdd} 130.005u 0)
RENABLE ENABLE EN 1k
VCLOCK CLOCK 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
RCLOCK CLOCK CLK 200

* RF PORT, SILENT
XRF RFP RFN VG front_end_silent

* MACRO WITH ITS SYNTHESISED QUALIFIER
XMACRO VDD 0 RFP RFN VG EN CLK WAKE lesvane
* pin and wiring load of WAKE
CWAKE WAKE 0 20f

.control
set num_threads=1
save i(VSUPPLY) v(XMACRO.OTA_FAST)
tran 20n 180u

* The listening window opens after the fast phase ends (about 99 us at tt), so
* that it holds the settled chain and 15 clock cycles; power-down is read 20 to
* 50 us after EN falls, with the clock still running. The synthesised logic
* keeps reltol 1e-4: at 1e-3 its flops lost their state.
meas tran listen avg i(VSUPPLY) from=110u to=125u
meas tran down avg i(VSUPPLY) from=150u to=180u
let listen_ua = -listen*1e6
meas tran fast_end when v(XMACRO.OTA_FAST)=0.9 fall=1
let fast_end_us = fast_end*1e6
echo "fast_end_us = $&fast_end_us"
* A fast phase that reaches into the window reads as 1 mA, so that it fails.
if fast_end_us gt 105
  let listen_ua = 1000
end
let down_na = -down*1e9
echo "listen_ua = $&listen_ua"
echo "down_na = $&down_na"
rusage time
.endc
.end
