kit = "sky130"

[bias.reference]
device = "nfet_01v8"
w = 4.0
l = 2.0
units = 1

[bias.reference_wide]
device = "nfet_01v8"
w = 4.0
l = 2.0
units = 8

[bias.sources]
device = "pfet_01v8"
w = 4.0
l = 4.0
units = 5

[bias.sink]
device = "nfet_01v8"
w = 4.0
l = 2.0
units = 1

[bias.resistor]
device = "res_high_po"
w = 0.35
l = 35.65
units = 7

[bias.vrefi_resistor]
device = "res_high_po"
w = 0.35
l = 38.85
units = 19

[bias.vtri_resistor]
device = "res_high_po"
w = 0.35
l = 38.0
units = 28

[bias.vtri_diode]
device = "nfet_01v8"
w = 0.42
l = 8.0
units = 2

[bias.ncascode_diode]
device = "nfet_01v8"
w = 1.335
l = 4.0
units = 1

[bias.ncascode_resistor]
device = "res_high_po"
w = 0.35
l = 39.0
units = 25

[bias.pcascode_diode]
device = "pfet_01v8"
w = 2.665
l = 4.0
units = 1

[bias.pcascode_resistor]
device = "res_high_po"
w = 0.35
l = 39.0
units = 20

[bias.injector]
device = "nfet_01v8"
w = 0.42
l = 0.5
units = 1

[bias.sense]
device = "nfet_01v8"
w = 4.0
l = 2.0
units = 4

[bias.pullup]
device = "pfet_01v8"
w = 0.42
l = 8.0
units = 10
