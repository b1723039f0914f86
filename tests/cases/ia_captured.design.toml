# Design inputs of the IA as they stood for the captured OTA run in tests/fixtures.

# The corners come from the specification's own limits files.
corners = ["signoff/ia.limits.toml", "signoff/ia_pvt.limits.toml"]

# Clock at Fs = 8 kHz. PHI2 rises at 0, and PHI1, PHI3 and PHI1D rise together
# one gap after PHI2 falls. They fall in that order, and what is left of the
# period is the gap before the next PHI2.
[clock]
period_us = 125.0
edge_ns = 10.0
gap_us = 1.0
phi2_us = 45.0
phi1_us = 70.0
phi3_us = 78.0
phi1d_us = 78.5

[gain]
closed_loop = 10

# Every capacitor is made of one MIM unit.
[capacitors]
unit_pf = 0.5
input_units = 10
feedback_units = 1
hold_units_min = 4
hold_units_max = 8
cmfb_units = 1

# Phase-2 load of each output besides the IA's own capacitors, and the
# wiring on each OTA input
[load]
sample_hold_pf = 2.0
adc_pf = 0.2
wiring_pf = 0.1
input_wiring_pf = 0.05
# The OTA's own drains and wiring, from its extracted layout: 21 to 27 fF of
# wiring and about 7 fF of drains on each output, 56 to 61 fF of wiring and
# about 13 fF of drains on each mirror node (D1, D2), and 33 to 46 fF of wiring
# on each auxiliary gate, which the outputs drive in phases 1 and 3.
ota_output_pf = 0.035
ota_mirror_pf = 0.07
ota_aux_pf = 0.04

# Settling errors of the two phases. Phase 1 settles only the offset
# correction, so its error comes from the offset budget.
[settling]
epsilon_phase2 = 0.0013
epsilon_phase1 = 0.01
margin = 1.5

# Expected 3-sigma offsets. The
# auxiliary one is the step that a PHI3 switch leaves on 2 pF as it opens, taken whole:
# the switch bench on the extracted cell gave at most 0.171 mV at the CI corners, then
# 0.149 mV, and 0.188 mV (-0.376 fC at fs, -40 C) with the cascoded pull-down
# (doc/switch.rst), and its row holds the bench to this figure.
[offsets]
main_mv = 5.0
aux_feedthrough_mv = 0.2
phase1_charge_mv = 0.01
pair_area_um2 = 40.0

[ota]
a1_min = 20000
output_low_v = 0.4
output_headroom_v = 0.3
vrefi_margin_mv = 50.0

[supply]
limit_ua = 10.0

# Bootstrapped switches. The sampling switch, the VREFI switch and the source are in
# series while a C charges, and must stay under series_max_mohm over the input range
# with the source unbalance of the stretch row. The boost capacitor is sized for
# boost_ratio against the gates on the boosted node and boost_parasitic_ff of drains,
# wells and wiring there, the figure that gives the switch bench's gate drive of 0.902
# at tt (signoff run signoff/ia.toml, the extracted cell with its well junctions).
[switches]
series_max_mohm = 1.5
source_kohm = 100
boost_ratio = 0.9
boost_parasitic_ff = 34
# A switch that closes restarts its BOT and boosted nodes from VSS, and its driving
# node recharges them: closing_charge_fc at an input of closing_level_v, the switch
# bench's closing_vtri_fc and VTRI at tt in the same run.
closing_charge_fc = 91.4
closing_level_v = 0.739
