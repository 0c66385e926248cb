wake_m50: WAKE delay from a -50 dBm burst
.param ripple=0 pdbm=-50 supply_start=0 t_ramp=10u t_en=0 t_en_rise=10u t_burst=120u burst_len=35u
.include bench/chain.spice
XRF RFP RFN VG front_end pdbm={pdbm} ton={t_burst} toff={t_burst + burst_len}

.control
set num_threads=1
save v(VDD) v(WAKE)
* The run stops once WAKE passes 1.45 V, which is above half of every corner's
* supply and below the lowest one, and so saves the rest of the burst.
stop when v(WAKE) gt 1.45
* A 200 ns step ceiling; clock edges and the carrier set shorter steps where needed.
tran 20n 155u 0 200n

* WAKE DELAY
* EN rises with the supply, and WAKE is counted from the first supply edge, so
* a WAKE before the burst at 120 us gives a negative delay, and no WAKE gives the
* 35 us window watched.
meas tran supply avg v(VDD) from=110u to=120u
let low = v(WAKE) lt supply/2
let first = vecmin(time + low)
let wake_delay_us = (first - 120e-6)*1e6
if first ge 1
  let wake_delay_us = 35
end
echo "wake_delay_us = $&wake_delay_us"
rusage time
.endc
.end
