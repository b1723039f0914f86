# design inputs that name a limits file that does not exist
# Design inputs of the instrumentation amplifier. lincds reads this file and
# writes nothing into it.

# The corners come from the specification's own limits files.
corners = ["signoff/ia.limits.toml", "signoff/nokit.limits.toml"]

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
ota_output_pf = 0.035
ota_mirror_pf = 0.07
ota_aux_pf = 0.04

# Settling errors of the two phases. Phase 1 settles only the offset
# correction, so its error comes from the offset budget.
[settling]
epsilon_phase2 = 0.0013
epsilon_phase1 = 0.01
margin = 1.5

# Expected 3-sigma offsets
[offsets]
main_mv = 5.0
aux_feedthrough_mv = 0.1
phase1_charge_mv = 0.01
pair_area_um2 = 40.0

[ota]
a1_min = 20000
output_low_v = 0.4
output_headroom_v = 0.3
vrefi_margin_mv = 50.0

[supply]
limit_ua = 10.0

[switches]
series_max_mohm = 1.5
source_kohm = 100
boost_ratio = 0.9
boost_parasitic_ff = 15
closing_charge_fc = 155
closing_level_v = 1.2
