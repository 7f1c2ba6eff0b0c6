# Specification that binds the gain twice
[[spec]]
name = "gain"
figure = "rf.gain_db"
min = 12
unit = "dB"

[[spec]]
name = "gain_low"
figure = "rf.gain_db"
max = 10
unit = "dB"
