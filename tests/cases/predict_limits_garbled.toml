[[spec]
name = "gain"
