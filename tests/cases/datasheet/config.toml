include = "datasheet/limits.toml"

[[spec]]
name = "model_gain"
figure = "model.gain_db"
unit = "dB"

[[spec]]
name = "out_cm"
figure = "ac.out_cm_v"
unit = "V"
