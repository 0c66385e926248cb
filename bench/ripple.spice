ripple: WAKE pulses with 50 mV of 100 kHz supply ripple and no input
.param supply_start=0 ripple=50m t_ramp=10u t_en=0 t_en_rise=10u
.include bench/chain.spice
XRF RFP RFN VG front_end_silent

.control
set num_threads=1
* No carrier here, so reltol 1e-3 serves: the figures read as at 1e-4, and the
* Newton loop no longer stalls on the clock edges (design notes).
option reltol=1e-3
save v(VDD) v(WAKE) v(OTA_RST) v(OTA_FAST) v(XMACRO.OUT) v(XMACRO.VREF)
* A 200 ns step ceiling; clock edges and the carrier set shorter steps where needed.
tran 20n 300u 0 200n

* WAKE PULSES
* EN rises with the supply. WAKE is counted from the first supply edge; a run
* whose OTA_RST never falls has watched nothing and reads -1, so that it fails.
meas tran supply avg v(VDD) from=280u to=300u
let high = v(WAKE) gt supply/2
let last = length(high) - 1
let before = length(high) - 2
let rising = high[1,$&last] gt high[0,$&before]
let wake_count = mean(rising)*length(rising) + high[0]
let release = vecmax(time*(v(OTA_RST) gt supply/2))
let settled = vecmax(time*(v(OTA_FAST) gt supply/2))
if release gt 280e-6
  let wake_count = -1
end
let watched_us = (300e-6 - release)*1e6
echo "wake_count = $&wake_count"
echo "watched_us = $&watched_us"

* EXCURSION
* Largest move of OUT towards the trip, from the end of the fast phase on.
let toward_trip = (v(XMACRO.VREF) - v(XMACRO.OUT))*(time gt settled)
let excursion_mv = vecmax(toward_trip)*1e3
echo "excursion_mv = $&excursion_mv"
rusage time
.endc
.end
