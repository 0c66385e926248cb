ota_loop_check: double injection of bench/ota_loop.spice against a loop with a known return ratio

* KNOWN LOOP
* A transconductor of 1 mS drives 1 Mohm and 100 pF at AMP; the network
* returns NET through 10 kohm to a 10 kohm and 1 nF divider at SENSE, so the
* return ratio is gm Z(AMP) H(NET to SENSE), with Z(AMP) loaded by the network.
GAMP AMP 0 SENSE 0 1m
RAMP AMP 0 1Meg
CAMP AMP 0 100p
VINJ NET AMP dc 0 ac 0
IINJ 0 NET dc 0 ac 0
RSERIES NET SENSE 10k
RSHUNT SENSE 0 10k
CSHUNT SENSE 0 1n

.control
set num_threads=1
op

* VOLTAGE INJECTION
alter VINJ acmag = 1
ac dec 40 1 100meg
let tv = -v(AMP)/v(NET)
set voltage_plot = $curplot
alter VINJ acmag = 0

* CURRENT INJECTION
alter IINJ acmag = 1
ac dec 40 1 100meg
let ti = i(VINJ)/(1 - i(VINJ))
let t_measured = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)

* EXPECTED
let s = j(2*pi*frequency)
let z_sense = 1/(1/10k + s*1n)
let z_network = 10k + z_sense
let z_amp = 1/(1/1Meg + s*100p + 1/z_network)
let t_expected = 1m*z_amp*z_sense/z_network

let measured_db = db(t_measured)
let measured_deg = cph(t_measured)*180/pi
let expected_db = db(t_expected)
let expected_deg = cph(t_expected)*180/pi
meas ac measured_cross when measured_db=0 fall=last
meas ac measured_phase find measured_deg at=measured_cross
meas ac expected_cross when expected_db=0 fall=last
meas ac expected_phase find expected_deg at=expected_cross
let error = mag(t_measured - t_expected)/mag(t_expected)
let worst_error_pct = 100*vecmax(error)
let measured_margin_deg = 180 + measured_phase
let expected_margin_deg = 180 + expected_phase
echo "measured_margin_deg = $&measured_margin_deg"
echo "expected_margin_deg = $&expected_margin_deg"
echo "worst_error_pct = $&worst_error_pct"
.endc
.end
