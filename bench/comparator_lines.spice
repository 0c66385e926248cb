comparator_lines: decisions on the chain's own bias lines
.include bench/front_end.spice

* SUPPLY AND CONTROLS
* The OTA is released at 50 us and leaves its fast phase at 75 us, as the qualifier
* would do it. Its own OUT is left to itself.
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VENABLE ENABLE 0 {vdd}
RENABLE ENABLE EN 1k
VRESET RESET_DRIVE 0 pwl(0 {vdd} 50u {vdd} 50.005u 0)
RRESET RESET_DRIVE OTA_RST 1k
VFAST FAST_DRIVE 0 pwl(0 {vdd} 75u {vdd} 75.005u 0)
RFAST FAST_DRIVE OTA_FAST 1k

* RF PORT, SILENT
XRF RFP RFN VG front_end_silent

* CHAIN WITH ITS LINE LOADS
XBIAS VDD 0 EN VG VREF VBN_DET VBP VBN BIAS_OK lesvane_bias
XDET VDD 0 RFP RFN VG VBN_DET VS_SIG VS_REF lesvane_detector
XOTA VDD 0 VS_SIG VS_REF VREF OTA_RST OTA_FAST VBP VBN VBN_DET EN OUT_OTA lesvane_ota
XLOADOK BIAS_OK 0 0 VDD VDD BIAS_OK_N sky130_fd_sc_hd__inv_1

* COMPARATOR ON A RAMPED OUT
* The ramp is set from the operating point of VREF below: down through the rising trip
* and back up through the falling trip at 2 mV/ms, with fast moves in between.
VHALF HALF 0 {vdd/2}
VOUT OUT_SOURCE 0 pwl(0 0.75)
ROUT OUT_SOURCE OUT 10k
XCMP VDD 0 VREF OUT VBP VBN COMP lesvane_comparator
XLOAD COMP 0 0 VDD VDD COMP_N sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let vref_rest = v(VREF)
let top = vref_rest - 0.012
let bottom = vref_rest - 0.028
let back = vref_rest - 0.021
let rest = vref_rest - 0.008
set top_v = $&top
set bottom_v = $&bottom
set back_v = $&back
set rest_v = $&rest
set vref_v = $&vref_rest
alter @VOUT[pwl] = [ 0 $vref_v 100u $vref_v 120u $top_v 8.12m $bottom_v 8.14m $back_v 14.64m $rest_v ]
save v(COMP) v(VREF) v(VBN) v(VBP) v(HALF) v(OUT)
tran 50n 14.7m 0 1u

* TRANSITIONS
* Every crossing of VDD/2 after the release counts. The ramp crosses each threshold once,
* so a clean run has one rise and one fall. A run without both prints 100.
let high = v(COMP) gt v(HALF)
let count = length(high)
let before = high[0,count-2]
let after = high[1,count-1]
let counted = time[1,count-1] gt 100u
let rises = floor(0.5 + mean(((after - before) gt 0.5)*counted)*(count - 1))
let falls = floor(0.5 + mean(((before - after) gt 0.5)*counted)*(count - 1))
let extra_transitions = rises + falls - 2
if (rises lt 0.5) | (falls lt 0.5)
  let extra_transitions = 100
end

* DECISIONS
* The first rise and the last fall after the release give the two thresholds, VREF - OUT
* at each, and the kick: each line's largest move within 30 us after either, against its
* value 2 us before. A run without both decisions prints failing values.
let threshold_mv = 100
let hysteresis_mv = -100
let kick_mv = 100
if (rises gt 0.5) & (falls gt 0.5)
  meas tran rise_time when v(COMP)=v(HALF) rise=1 td=100u
  meas tran fall_time when v(COMP)=v(HALF) fall=last
  meas tran vref_up find v(VREF) at=rise_time
  meas tran out_up find v(OUT) at=rise_time
  meas tran vref_down find v(VREF) at=fall_time
  meas tran out_down find v(OUT) at=fall_time
  let threshold_mv = 1000*(vref_up - out_up)
  let hysteresis_mv = threshold_mv - 1000*(vref_down - out_down)
  let kick = 0
  foreach edge rise_time fall_time
    let start = $edge - 2u
    let stop = $edge + 30u
    set start_t = $&start
    set stop_t = $&stop
    foreach line VREF VBN VBP
      meas tran line_ref find v($line) at=$start_t
      meas tran line_max max v($line) from=$start_t to=$stop_t
      meas tran line_min min v($line) from=$start_t to=$stop_t
      let up_move = line_max - line_ref
      let down_move = line_ref - line_min
      let move = (up_move gt down_move)*up_move + (up_move le down_move)*down_move
      let kick = (move gt kick)*move + (move le kick)*kick
    end
  end
  let kick_mv = 1000*kick
end

echo "vref_v = $vref_v"
echo "rises = $&rises"
echo "falls = $&falls"
echo "extra_transitions = $&extra_transitions"
echo "kick_mv = $&kick_mv"
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
rusage time
.endc
.end
