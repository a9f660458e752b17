# typical run rows
name = "frictiongain"
include = "tests/cases/typical.limits.toml"

[[spec]]
name = "r2a_floor"
figure = "split.ov_r2a_hi_v"
min = 0.10
unit = "V"

[[spec]]
name = "r2b_floor"
figure = "split.ov_r2b_hi_v"
min = 0.25
unit = "V"
