kit = "sky130"

[ota.pair]
device = "pfet_01v8"
w = "five"
l = 2
units = 4
