# crossings of a two-bench design
include = "tests/cases/crossings.limits.toml"

[[corner]]
name = "cold"
process = "sf"
vdd = 1.62
temp = -40

[[corner]]
name = "hot"
process = "ff"
vdd = 1.98
temp = 105
res = "high"
cap = "high"

[[spec]]
name = "range_input_cm"
figure = "gain.range_db"
min = 40
unit = "dB"
at = {vicm = [0.85, 0.95]}
