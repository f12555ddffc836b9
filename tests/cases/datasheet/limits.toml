# a small limits file for the datasheet tables' tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -20

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 75
unit = "dB"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 25
unit = "ns"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
min = -0.4
max = 0.4
unit = "mV"
samples = 2

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 55
unit = "dB"
samples = 2

[[spec]]
name = "model_settling"
figure = "model.settle_error_pct"
max = 15
unit = "%"

[[spec]]
name = "swing"
figure = "swing.swing_vpp"
min = 1
unit = "Vpp"
corners = ["ss_hot"]
reason = "the corner with the least headroom"
