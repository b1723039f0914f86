* beta multiplier reference, nfets and res_high_po only, with an ideal pfet mirror
.lib "{library}" {section}
.temp {temp}

* The current follows a difference of two gate voltages of under 0.1 V, and the
* default reltol leaves it up to 0.1 % off, so we tighten it.
.options reltol=1e-5

* single unit, diode connected
{single}

* wide device, gate on the unit's gate and source on the resistor
{wide}

* resistor chain to VSS
{resistors}

* Mirror stand-in. The wide drain is held 0.6 V above its source, and the unit is
* fed a copy of the current that vsense sees, so both branches carry the same current.
edrain drain top source 0 1
vsense top 0 0.6
fmirror gate 0 vsense 1

* keep off the zero-current state
.nodeset v(gate)=0.5

.control
op
let iref = -i(vsense)
echo iref = $&iref
.endc

.end
