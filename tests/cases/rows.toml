include = "limits.toml"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "margins"
deck = "benches/margins.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[spec]]
name = "device_margin"
figure = "margins.margin_mv"
min = 50
unit = "mV"
corners = ["ss_cold", "ff_hot"]

[[spec]]
name = "thd_a"
figure = "thd.thd_a_db"
max = -40
unit = "dB"

[[spec]]
name = "thd_a_conditions_tt"
figure = "thd.thd_a_db"
max = -40
unit = "dB"
corners = ["tt"]
at = {rload = 500}

[[spec]]
name = "thd_a_conditions_ss_cold"
figure = "thd.thd_a_db"
max = -40
unit = "dB"
corners = ["ss_cold"]
at = {rload = "1m"}
