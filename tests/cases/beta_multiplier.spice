* beta multiplier reference, nfets on res_high_po under a pfet mirror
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

* pfet mirror: the diode sits on the wide device, its copy feeds the unit
vdd vdd 0 {vdd}
{mirror}

* keep off the zero-current state
.nodeset v(gate)=0.5

.control
op
let iref = -i(vdd) / 2
echo iref = $&iref
.endc

.end
