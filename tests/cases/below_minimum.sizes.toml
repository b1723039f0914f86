kit = "sky130"

[ota.pair]
device = "pfet_01v8"
w = 0.41
l = 2
units = 4
