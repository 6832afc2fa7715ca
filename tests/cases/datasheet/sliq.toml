# test input for sliq.datasheet: the project's configuration
include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "logic"
command = "python3 -m benches.logic"
no_corners = "RTL simulation has no process corner"

[[spec]]
name = "trim_saturated"
figure = "trim.saturated"
max = 0
about = "Mismatch seeds on which any of the calibration's five loops ran into an end of its range in either order"
