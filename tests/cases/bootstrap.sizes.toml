kit = "sky130"

[bootstrap.main]
device = "nfet_01v8"
w = 0.42
l = 0.15
units = 1

[bootstrap.dummy]
device = "nfet_01v8"
w = 0.42
l = 0.15
units = 1

[bootstrap.reset]
device = "nfet_01v8"
w = 0.42
l = 0.15
units = 1

[bootstrap.track]
device = "nfet_01v8"
w = 0.42
l = 1.0
units = 1

[bootstrap.hold]
device = "nfet_01v8"
w = 0.42
l = 1.0
units = 1

[bootstrap.kick]
device = "nfet_01v8"
w = 0.42
l = 0.15
units = 1

[bootstrap.charge]
device = "pfet_01v8"
w = 0.42
l = 1.0
units = 1

[bootstrap.pass]
device = "pfet_01v8"
w = 0.84
l = 0.3
units = 1

[bootstrap.block]
device = "pfet_01v8"
w = 0.84
l = 0.15
units = 1

[bootstrap.inverter_p]
device = "pfet_01v8"
w = 0.84
l = 0.15
units = 1

[bootstrap.inverter_n]
device = "nfet_01v8"
w = 0.42
l = 0.15
units = 1

[bootstrap.boost]
device = "cap_mim_m3_1"
w = 10.5
l = 10.5
units = 1

[bootstrap.input_n]
device = "nfet_01v8"
w = 0.42
l = 0.15
units = 1

[bootstrap.input_p]
device = "pfet_01v8"
w = 0.42
l = 0.15
units = 1

[bootstrap.input_reset]
device = "nfet_01v8"
w = 0.42
l = 4.0
units = 1

[bootstrap.reset_series]
device = "nfet_01v8"
w = 0.42
l = 0.15
units = 1

[bootstrap.pulldown]
device = "nfet_01v8"
w = 0.84
l = 0.15
units = 1

[bootstrap.pulldown_cascode]
device = "nfet_01v8"
w = 0.84
l = 0.15
units = 1

[bootstrap.pulldown_hold]
device = "pfet_01v8"
w = 0.42
l = 0.15
units = 1

[bootstrap.delay_p]
device = "pfet_01v8"
w = 0.84
l = 0.5
units = 1

[bootstrap.delay_n]
device = "nfet_01v8"
w = 0.42
l = 0.5
units = 1
