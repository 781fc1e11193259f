# rows for the corner table tests
[[spec]]
name = "loss"
figure = "bench.loss_db"
max = 0.6
unit = "dB"

[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 0
unit = "dB"
