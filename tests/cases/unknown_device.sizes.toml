kit = "sky130"

[ota.pair]
device = "pfet_05v0"
w = 5
l = 2
units = 4
