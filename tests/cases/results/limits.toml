# a small limits file for the results table's tests
kind = "models"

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
