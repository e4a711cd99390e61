# yields: the configuration that includes the rows above, and a third row
include = "tests/cases/yields/limits.toml"

[[spec]]
name   = "distortion"
figure = "hd3.hd3_dbc"
max    = -66
