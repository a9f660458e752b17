# crossings of the two-bench design with one cell drawn
include = "tests/cases/crossings.toml"

[[cell]]
name = "amp_cell"
layout = "build/layout/amp_cell.gds"
parasitics = "c"

[[cell]]
name = "amp_bias"
schematic = "build/netlist/amp_bias.spice"
