# yields: a hand-written configuration of two binding rows and a stretch row
[[spec]]
name   = "supply"
figure = "op.idd_ma"
max    = 1.5

[[spec]]
name   = "headroom"
figure = "op.tail_vds_v"
min    = 0.15

[[spec]]
name    = "offset"
figure  = "op.vos_mv"
max     = 5
stretch = true

[[spec]]
name   = "area"
figure = "flf_stage1.area_um2"
max    = 20000
