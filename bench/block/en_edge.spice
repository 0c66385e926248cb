Chain nodes against the rails at a bare enable edge, no RF
.param ripple=0 supply_start=1 t_ramp=1u t_en=5u t_en_rise=5n
.include bench/chain.spice
XRF RFP RFN VG front_end_silent

.control
set num_threads=1
save v(VDD) v(XMACRO.VS_SIG) v(XMACRO.VS_REF) v(XMACRO.XOTA.INN) v(XMACRO.XOTA.INP) v(XMACRO.OUT) v(XMACRO.VREF)
tran 10n 30u 0 100n

* RAIL EXCURSION
* How far any of the six nodes passes above VDD or below VSS, zero when all stay inside.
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
  echo "$node above $&above below $&below"
end
echo "rail_excursion_v = $&rail_excursion_v"
rusage time
.endc
.end
