kit = "nokit"

[ota.pair]
device = "pfet_01v8"
w = 5
l = 2
units = 4
