# yields: the configuration that includes the rows above, a third row and a
# row judged on a statistic of the samples
include = "tests/cases/yields/limits.toml"

[[spec]]
name   = "distortion"
figure = "hd3.hd3_dbc"
max    = -66

[[spec]]
name      = "offset_spread"
figure    = "op.vos_mv"
max       = 5
samples   = 30
statistic = "3sigma"
