# Corners and rows of a small specification for the datasheet table's tests
kind = "models"
kit = "nokit"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "error"
figure = "front.error_uv"
max = 100
unit = "uV"

[[spec]]
name = "margin"
figure = "front.margin_mv"
min = 0
unit = "mV"

[[spec]]
name = "noise"
figure = "quiet.noise_uv"
max = 125
unit = "uV"
at = { temp = 125 }
corners = ["typical", "slow"]
reason = "noise is specified at 125 C"

[[spec]]
name = "offset"
figure = "front.offset_uv"
min = -1000
max = 1000
unit = "uV"
samples = 3
statistic = "3sigma"

[[spec]]
name = "ripple"
figure = "quiet.ripple_db"
max = -66
unit = "dB"
corners = ["typical"]
reason = "a stretch row at the typical corner"
stretch = true
