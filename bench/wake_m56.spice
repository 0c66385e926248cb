wake_m56: WAKE delay from a -56 dBm burst
.param ripple=0 pdbm=-56 supply_start=0 t_ramp=10u t_en=0 t_en_rise=10u t_burst=120u burst_len=35u
.include bench/chain.spice
XRF RFP RFN VG front_end pdbm={pdbm} ton={t_burst} toff={t_burst + burst_len}

.control
set num_threads=1
save v(VDD) v(WAKE) v(XMACRO.OUT) v(COMP)
* The run stops once WAKE passes 1.45 V, which is above half of every corner's
* supply and below the lowest one, and so saves the rest of the burst.
stop when v(WAKE) gt 1.45
* A 200 ns step ceiling; clock edges and the carrier set shorter steps where needed.
tran 20n 155u 0 200n

* WAKE DELAY
* EN rises with the supply, and WAKE is counted from the first supply edge. No
* WAKE gives the 35 us window watched.
let supply = vecmax(v(VDD))
let low = v(WAKE) lt supply/2
let first = vecmin(time + low)
let wake_delay_us = (first - 120e-6)*1e6
if first ge 1
  let wake_delay_us = 35
end
* A WAKE before the burst stops the run early and reads 1000 us, which fails
* every wake row, where a negative delay would pass a maximum.
if first lt 120e-6
  let wake_delay_us = 1000
end
echo "wake_delay_us = $&wake_delay_us"

* BASEBAND
meas tran rest avg v(XMACRO.OUT) from=110u to=120u
meas tran lowest min v(XMACRO.OUT) from=120u
let baseband_mv = (rest - lowest)*1e3
echo "baseband_mv = $&baseband_mv"
wrdata wake_m56.csv v(XMACRO.OUT) v(COMP) v(WAKE)
rusage time
.endc
.end
