burst_m70: WAKE pulses over a -70 dBm burst
.param ripple=0 pdbm=-70 supply_start=1 t_ramp=1n t_en=1u t_en_rise=5n t_burst=101u burst_len=35u
.include bench/chain.spice
XRF RFP RFN VG front_end pdbm={pdbm} ton={t_burst} toff={t_burst + burst_len}

.control
set num_threads=1
save v(VDD) v(WAKE) v(XMACRO.OUT)
tran 20n 171u

* WAKE PULSES
* Counted from the EN edge to 35 us after the burst ends.
meas tran supply avg v(VDD) from=91u to=101u
let high = v(WAKE) gt supply/2
let last = length(high) - 1
let before = length(high) - 2
let rising = high[1,$&last] gt high[0,$&before]
let wake_count = mean(rising)*length(rising) + high[0]
echo "wake_count = $&wake_count"

* BASEBAND
meas tran rest avg v(XMACRO.OUT) from=91u to=101u
meas tran lowest min v(XMACRO.OUT) from=101u to=136u
let baseband_mv = (rest - lowest)*1e3
echo "baseband_mv = $&baseband_mv"
.endc
.end
