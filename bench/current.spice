current: supply current listening and in power-down, with the clock running
.include netlist/lesvane.spice
.include bench/front_end.spice

* SUPPLY
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1

* ENABLE AND CLOCK
VENABLE ENABLE 0 pwl(0 0 1u 0 1.005u {vdd} 110u {vdd} 110.005u 0)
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
* No carrier here, so reltol 1e-3 serves: the figures read as at 1e-4, and the
* Newton loop no longer stalls on the clock edges (design notes).
option reltol=1e-3
save i(VSUPPLY) v(XMACRO.OTA_FAST)
tran 20n 160u

* The listening window opens after the fast phase ends, so that it holds the
* settled chain and 15 clock cycles; power-down is read 20 to 50 us after EN
* falls, with the clock still running.
meas tran listen avg i(VSUPPLY) from=95u to=110u
meas tran down avg i(VSUPPLY) from=130u to=160u
let listen_ua = -listen*1e6
let down_na = -down*1e9
echo "listen_ua = $&listen_ua"
echo "down_na = $&down_na"
meas tran fast_end when v(XMACRO.OTA_FAST)=0.9 fall=1
let fast_end_us = fast_end*1e6
echo "fast_end_us = $&fast_end_us"
rusage time
.endc
.end
