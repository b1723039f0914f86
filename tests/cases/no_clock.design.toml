gain = 10
