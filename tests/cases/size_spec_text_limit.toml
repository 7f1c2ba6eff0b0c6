# Specification whose gain limit is text
[[spec]]
name = "gain"
figure = "rf.gain_db"
min = "12"
unit = "dB"
