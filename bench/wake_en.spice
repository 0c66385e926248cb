wake_en: WAKE delay from a -56 dBm burst after a bare enable edge
.param ripple=0 pdbm=-56 supply_start=1 t_ramp=1u t_en=5u t_en_rise=5n t_burst=155u burst_len=35u
.include bench/chain.spice
XRF RFP RFN VG front_end pdbm={pdbm} ton={t_burst} toff={t_burst + burst_len}

.control
set num_threads=1
save v(VDD) v(WAKE) v(XMACRO.OUT) v(XMACRO.VS_SIG) v(XMACRO.VS_REF) v(XMACRO.XOTA.INN) v(XMACRO.XOTA.INP) v(XMACRO.VREF)
* The run stops once WAKE passes 1.45 V, above half of every corner's supply.
stop when v(WAKE) gt 1.45
* A 200 ns step ceiling; clock edges and the carrier set shorter steps where needed.
tran 20n 190u 0 200n

* WAKE DELAY
* VDD is up from time zero and EN rises at 5 us. WAKE is watched from time zero,
* through the EN edge, and no WAKE gives the 35 us window watched.
let supply = vecmax(v(VDD))
let low = v(WAKE) lt supply/2
let first = vecmin(time + low)
let wake_delay_us = (first - 155e-6)*1e6
if first ge 1
  let wake_delay_us = 35
end
* A WAKE before the burst stops the run early and reads 1000 us, which fails
* every wake row, where a negative delay would pass a maximum.
if first lt 155e-6
  let wake_delay_us = 1000
end
echo "wake_delay_us = $&wake_delay_us"

* BASEBAND
meas tran rest avg v(XMACRO.OUT) from=145u to=155u
meas tran lowest min v(XMACRO.OUT) from=155u
let baseband_mv = (rest - lowest)*1e3
echo "baseband_mv = $&baseband_mv"

* RAIL EXCURSION
* How far any of the six nodes passes above VDD or below VSS over the run, zero when
* all stay inside.
let rail_excursion_v = 0
foreach node XMACRO.VS_SIG XMACRO.VS_REF XMACRO.XOTA.INN XMACRO.XOTA.INP XMACRO.OUT XMACRO.VREF
  let above = vecmax(v($node) - v(VDD))
  let below = vecmax(-v($node))
  if above gt rail_excursion_v
    let rail_excursion_v = above
  end
  if below gt rail_excursion_v
    let rail_excursion_v = below
  end
end
echo "rail_excursion_v = $&rail_excursion_v"
rusage time
.endc
.end
