kit = "sky130"

[ota.pair]
device = "pfet_01v8"
w = 5
l = 2
units = 4

[ota.diode]
device = "nfet_01v8"
w = 0.42
l = 8
units = 1
