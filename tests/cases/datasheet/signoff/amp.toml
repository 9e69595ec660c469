# amp.toml: configuration of the datasheet test case

include = "signoff/amp.limits.toml"

[library]
cells = ["rl_cell"]

[[cell]]
name   = "rl_cell"
layout = "build/gds/rl_cell.gds"

[[spec]]
name   = "iref_step"
figure = "enable.iref_step_pct"
min    = 8
max    = 12
unit   = "%"
about  = "Change of the summed cell current for a 10% step of iref"
