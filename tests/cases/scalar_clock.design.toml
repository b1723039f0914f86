clock = 125.0
