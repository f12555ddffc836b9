include = "results/limits.toml"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
min = -0.4
max = 0.4
unit = "mV"
samples = 2

[[spec]]
name = "cmrr_dc"
figure = "cmrr.cmrr_dc_db"
min = 70
unit = "dB"
stretch = true

[[spec]]
name = "out_cm"
figure = "ac.out_cm_v"
unit = "V"
