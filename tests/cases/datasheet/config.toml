include = "datasheet/limits.toml"

[[spec]]
name = "model_gain"
figure = "model.gain_db"
unit = "dB"

[[spec]]
name = "out_cm"
figure = "ac.out_cm_v"
unit = "V"

[[spec]]
name = "wake_up_time"
figure = "wake.wake_us"
max = 2
unit = "us"

[[spec]]
name = "wake_up_time_mismatch"
figure = "wake.wake_us"
max = 2
unit = "us"
samples = 1
corners = ["tt"]

[[spec]]
name = "pd_current_all"
figure = "pd_current.pd_current_ua"
unit = "uA"
stretch = true
