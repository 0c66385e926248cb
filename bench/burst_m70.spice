burst_m70: WAKE pulses over a -70 dBm burst
.param ripple=0 pdbm=-70 supply_start=0 t_ramp=10u t_en=0 t_en_rise=10u t_burst=120u burst_len=35u
.include bench/chain.spice
XRF RFP RFN VG front_end pdbm={pdbm} ton={t_burst} toff={t_burst + burst_len}

.control
set num_threads=1
save v(VDD) v(WAKE) v(XMACRO.OUT)
* A 200 ns step ceiling; clock edges and the carrier set shorter steps where needed.
tran 20n 190u 0 200n

* WAKE PULSES
* EN rises with the supply. WAKE is counted from the first supply edge to 35 us
* after the burst ends.
meas tran supply avg v(VDD) from=110u to=120u
let high = v(WAKE) gt supply/2
let last = length(high) - 1
let before = length(high) - 2
let rising = high[1,$&last] gt high[0,$&before]
let wake_count = mean(rising)*length(rising) + high[0]
echo "wake_count = $&wake_count"

* BASEBAND
meas tran rest avg v(XMACRO.OUT) from=110u to=120u
meas tran lowest min v(XMACRO.OUT) from=120u to=155u
let baseband_mv = (rest - lowest)*1e3
echo "baseband_mv = $&baseband_mv"
rusage time
.endc
.end
