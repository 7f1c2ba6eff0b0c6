[[spec]]
name = "gain"
figure = "rf.gain_db"
