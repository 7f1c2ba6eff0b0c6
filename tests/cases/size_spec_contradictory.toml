# Specification whose gain row has a minimum above its maximum
[[spec]]
name = "gain"
figure = "rf.gain_db"
min = 12
max = 10
unit = "dB"
