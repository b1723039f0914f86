kit = "sky130"
[ota.pair
device = "pfet_01v8"
