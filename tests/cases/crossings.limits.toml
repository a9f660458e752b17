# crossings limits
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain_max"
figure = "gain.max_db"
min = 26
unit = "dB"

[[spec]]
name = "range"
figure = "gain.range_db"
min = 40
unit = "dB"

[[spec]]
name = "range_stretch"
figure = "gain.range_db"
min = 50
unit = "dB"
stretch = true

[[spec]]
name = "linearity_mismatch"
figure = "gain.linearity_db"
max = 1.5
unit = "dB"
samples = 20

[[spec]]
name = "thd_max_gain"
figure = "thd.max_gain_pct"
max = 1.0
unit = "%"

[[spec]]
name = "power"
figure = "power.supply_uw"
max = 60
unit = "uW"
