include = "tests/cases/plots_limits.toml"

[[bench]]
name = "offset"
command = "tclsh benches/commands/offset_bench.tcl"

[[spec]]
name    = "offset_corners"
figure  = "offset.vos_trimmed_mv"   # the extremes
min     = -1.0
max     = 1.0
corners = ["ss_cold", "ff_hot"]

[[spec]]
name   = "supply_ends"
figure = "offset.vos_supply_mv"
max    = 1.0
