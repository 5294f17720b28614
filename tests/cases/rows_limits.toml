[[spec]]
name = "idd"
figure = "supply.idd_ma"
max = 2.2
unit = "mA"
corners = ["tt"]

[[spec]]
name = "idd_mismatch"
figure = "supply.idd_ma"
max = 2.2
unit = "mA"
samples = 30

[[spec]]
name = "noise_stretch"
figure = "noise.noise_a_pa"
max = 15
unit = "pA/rtHz"
stretch = true
corners = ["tt"]
