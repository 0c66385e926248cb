include = "tests/cases/table_chip.limits.toml"

[[bench]]
name = "wake"
deck = "bench/wake_m56.spice"

# PROJECT ROWS

[[spec]]
name = "core_corners"
about = "VS_SIG - VS_REF at -56 dBm, detector core alone, every corner"
figure = "core.response_mv"
min = 0.39
unit = "mV"
stretch = true

[[spec]]
name = "idle"
about = "WAKE pulses with no input, mismatch at every corner"
figure = "idle.wake_count"
max = 0
samples = 3
corners = ["tt_025C_1v80", "ss_n20C_1v62"]
stretch = true
