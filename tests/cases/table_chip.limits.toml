kind = "models"
kit = "sky130"

[models]
no_liberty = "a made-up chain whose rows exercise the datasheet table"

# CORNERS

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_n20C_1v62"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

# ROWS

[[spec]]
name = "wake_delay"
about = "WAKE after burst start at -56 dBm, transistors"
figure = "wake.wake_delay_us"
max = 30
unit = "us"

[[spec]]
name = "offset_each"
about = "offset at the comparator of each mismatch sample"
figure = "offset.offset_mv"
min = -3
max = 3
unit = "mV"
samples = 3
corners = ["tt_025C_1v80", "ss_n20C_1v62"]
reason = "mismatch is sampled at both corners"

[[spec]]
name = "threshold_3sigma"
about = "wake threshold from its typical value, model, mean and 3 sigma"
figure = "threshold.shift_db"
min = -4
max = 4
unit = "dB"
samples = 3
statistic = "3sigma"

[[spec]]
name = "offset_sigma"
about = "offset at the comparator, sigma"
figure = "offset.offset_mv"
max = 2.5
unit = "mV"
samples = 3
statistic = "sigma"

[[spec]]
name = "listen_current"
about = "supply current while listening, typical"
figure = "current.listen_ua"
max = 20
unit = "uA"
corners = ["tt_025C_1v80"]
reason = "bound at the typical corner only"

[[spec]]
name = "bias_start"
about = "bias current within 5% of its started operating point, from enable"
figure = "startup.bias_start_us"
max = 100
unit = "us"

[[spec]]
name = "qualifier_route"
about = "routing violations of the qualifier"
figure = "qualifier_flow.route_violations"
max = 0
corners = ["tt_025C_1v80"]
reason = "the flow times its own corners"
