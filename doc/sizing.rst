Sizing the instrumentation amplifier
====================================

``lincds size ia`` sizes the OTA, its bias reference, the switches and the
capacitors of the instrumentation amplifier from the design inputs in
design/ia.toml and the gm/ID tables. It evaluates every choice at each of the 25
corners of the specification (the CI corners of signoff/ia.limits.toml and the
release corners of signoff/ia_pvt.limits.toml), with the resistor and capacitor
corners and the resistor's temperature coefficient, and writes three files into
build/sizes/:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ia.sizes.toml
     - every device group (kit device, unit W and L, units) and the bias values
       the benches need, the one source of sizes for netlists and layout
   * - ia.sizes.tcl
     - the same for xschem's ``tcleval()`` attributes
   * - ia.sizing.md
     - the sizing report: the choices, every figure at the CI corners and the
       worst of each figure over all corners

``make sizes`` runs it. design/ia.sizes.toml is the committed copy of the first
file. Its first line says it is generated, and the ``[[rebuilt]]`` entry of
signoff/ia.toml holds it equal to the build copy, so a change in the tool that
moves a size fails sign-off until the record is renewed with
``cp build/sizes/ia.sizes.toml design/ia.sizes.toml``. The planted fault
``nudged_sizing_constant`` (tests/faults/nudge_cascode_offset.patch) moves the
PMOS cascode offset by 10 mV and must fail that check.

Design inputs
-------------

design/ia.toml holds what the designer decides and nothing the tool computes.
The reader refuses a missing or unknown key, a value that is not a positive
number (or a whole number where units are counted), an error of 1 or more, a
margin below 1, capacitor units that do not make the gain, and a limits file
that cannot be read.

.. list-table::
   :header-rows: 1

   * - Table
     - Inputs
   * - [clock]
     - the four phases (doc/equations.rst)
   * - [gain]
     - closed-loop gain a = 10
   * - [capacitors]
     - the MIM unit (0.5 pF), 10 input and 1 feedback units, C_H between 4 and
       8 units, 1 CMFB sensing unit per output
   * - [load]
     - S/H 2.0 pF, ADC 0.2 pF and 0.1 pF of wiring per output, 0.05 pF of
       wiring on each OTA input
   * - [settling]
     - ε of 0.13 % in phase 2 and 1 % in phase 1, margin 1.5 at the worst
       corner
   * - [offsets]
     - 3-sigma Voff1 + ΔV1 of 5 mV (for input devices of at least 40 um² of
       gate), ΔV3 of 0.1 mV, and 0.01 mV of PHI1 charge step at the OTA input
   * - [ota]
     - A1 of at least 2·10^4, output range 0.4 V to VDD - 0.3 V, VREFI at least
       50 mV inside its window
   * - [supply]
     - 10 uA, the specification's row

How the tool sizes
------------------

The OTA's unit devices for the tail and sources (4/4), cascodes (4/4 and 8/4) and
the diode and mirror (2/2, ratio 3) are fixed, and so are the cascode offsets
(0.28 V and 0.22 V). The tool chooses the rest in this order:

1. The bias reference is a beta multiplier of two nfets in weak inversion
   (K = 8, units of 4/2 um) over a chain of res_high_po segments of 0.35 um,
   at most 40 um each. Its current at each corner is found from the tables by
   solving ΔVGS = I R, with R from the kit model's own sheet resistance, head
   resistance, corner and coefficients (lincds/pdk/sky130.py). Every bias
   current copies it.
2. The input pair is the length of 0.5, 1, 2 or 4 um, with 5 um units, that
   needs the least current for phase 2 with at least 40 um² of gate per device
   and gm/ID at least half of its subthreshold value 1/(n UT) at every corner.
   The usual reading of weak inversion (IC below 0.1) does not serve here,
   because the kit's pfet has a plateau of gm/ID near 0.55 of its subthreshold
   value over two decades of current, so the inversion coefficient of the table
   jumps from 0.02 to 500 between corners at the same bias.
3. The auxiliary pair (the triode devices M11 to M14, 0.42 um wide, M13 three
   times M11) is the length and unit count that needs the least current while
   the phase-1 output (A1/A3 times 5 mV) stays inside the output range, A1
   stays above its target and the supply under its limit at every corner.
4. C_H is the largest in its range that leaves phase 2 binding, and when no
   C_H does, the one that needs the least current.
5. The bias current at 27 C is the least, to 1 nA, at which every floor holds
   the 1.5 margin at its worst corner. The floors are eq. 7b with the noise
   gain 1/β and the shorting switch's R a C/2 taken out of T2, eq. 7a with the
   corner's A1/A3 and T1, and the PHI3 window: the GBW at which the PHI1 charge
   left when PHI3 falls is below the eq. 5 bound.
6. VREFI is the reference current on a resistor of the same kind, so it is
   PTAT. Its value at 27 C is the middle of the window scaled to 27 C from every
   corner.
7. The start-up circuit is an nfet injector (0.42 um wide) that pulls VBP down,
   driven from a node that an always-on stack of 0.42/8 pfets pulls up and a
   four-unit mirror of the reference pulls down. The injector is the shortest
   that leaks under 1 % of the reference at 0.05 V of gate and drives at least
   ten times it, and the stack the shortest whose current stays under half of
   what the mirror sinks.
8. The switches are 0.84/0.15 um with 0.42/0.15 um dummies.

At each corner the OTA's operating point is the one of phase 1 with the offset
loop settled: the pair carries what the tail gets from VBP, M5 carries what the
source gives, and the gate of M13 is wherever that current needs it. The small
signal follows from the tables, with gms = gm (1 + dVth/dVSB) for each source
terminal. A1/A3 is eq. 6 written for this mirror, (gm_out / gm13)(1 + γ) with
γ = gds13 / gms5. The triode devices sit at a few millivolts of VDS, below the
tables' first step of 60 mV, so the linear region is a monotone cubic in VDS
through the origin and every step. One such surface gives the current, gm and
gds whether VGS or VDS is known, so M11 and M13 are read the same way.

Narrow devices carry about a fifth less current per um than wide ones at the
same bias, so the tables hold a second width, 0.42 um, and each device is
looked up at the table width nearest to its own. With tables at 5 um only, the
tool put A1/A3 at 68 at its worst corner where the extracted OTA showed 146.

Limits that the sizing enforces
-------------------------------

A design that misses one of these fails ``lincds size`` with the corner and the
figures. tests/test_sizing.py holds a case just inside and just past each.

.. list-table::
   :header-rows: 1

   * - Limit
     - Rule
   * - weak inversion
     - gm/ID of the pair at least 0.5 of 1/(n UT)
   * - VREFI window
     - VREFI at least 50 mV inside the window. The upper edge leaves 0.15 V on
       the tail, the lower one 0.15 V on the pair.
   * - phase-1 swing
     - (A1/A3) times 5 mV inside the output range around VREF
   * - supply
     - OTA, reference, VREFI branch, cascode bias, start-up stack and the
       charge of the clocked gates and boost capacitors under 10 uA
   * - PHI3 window
     - PHI1 charge left when PHI3 falls below the eq. 5 bound
   * - A1
     - at least 2·10^4
   * - settling
     - GBW at least each floor

Noise terms
-----------

The report gives each term of the integrated input-referred noise per sample at
every CI corner, which covers 27 C (tt) and 125 C (ss and ff):

- the kT/C of the summing node when PHI1 opens, 2 kT C_sum / (a C)²;
- the OTA in phase 2, its differential thermal density times the noise gain,
  π/2 GBW and 1/a²;
- the OTA noise held on C_H when PHI3 opens, the density times π/2 GBW_ph1 /
  (1 + A1/A3), referred through the noise gain over a;
- the kT/C of C_H, divided by (A1/A3)².

The OTA's density adds the pair, the diode and mirror (each reduced by its
degeneration) and the source to the channel noise of the triode devices. The
pair gives 0.41 of the OTA noise power at tt, near the 3/8 of the plan's
review.

Results
-------

These figures come from ``make sizes`` in the change that adds this page
(build/sizes/ia.sizing.md). It took 62 s on one core here and 38 s in the CI run
on two cores of an earlier revision of the same change.

.. list-table::
   :header-rows: 1

   * - Choice
     - Value
   * - bias current per unit at tt, 27 C
     - 267 nA
   * - input pair
     - 4 units of 5/2 um
   * - triode devices
     - 2 (M11) and 6 (M13) units of 0.42/8 um
   * - C_H
     - 4 units, 2.0 pF
   * - VREFI at tt, 27 C
     - 0.211 V
   * - reference resistor
     - 7 segments of 0.35/37.17 um, 265.6 kOhm
   * - VREFI resistor
     - 20 segments of 0.35/38.745 um, 790.2 kOhm
   * - start-up
     - injector 0.42/0.5 um, stack of 7 pfet units

Phase 1 binds, at ff, 1.98 V, -40 C with res and cap high
(ff_1v98_m40c_rchigh), where A1/A3 reaches 42 and the phase-1 GBW is 1.511
times the eq. 7a floor of 454 kHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ff_1v98_m40c_rchigh (binding)
     - worst over all corners
   * - GBW phase 2 / eq. 7b floor (kHz)
     - 719 / 267
     - 551 / 267
     - 534 (ff_1v62_125c_rchigh)
   * - GBW phase 1 / eq. 7a floor (kHz)
     - 900 / 150
     - 686 / 454
     - 664 (ff_1v62_125c_rchigh)
   * - PHI3 window floor (kHz)
     - 171
     - 435
     -
   * - A1
     - 54895
     - 45321
     - 27780 (ss_1v62_125c_rclow)
   * - A3
     - 4123
     - 1070
     -
   * - A1/A3
     - 13.3
     - 42.4
     - 4.7 to 42.4
   * - eq. 3 / eq. 5
     - 1.59
     - 1.16
     - 5.08 (ss_1v62_m40c_rclow)
   * - phase-1 output at 3 sigma (mV)
     - 67
     - 212
     - 212
   * - supply current (uA)
     - 3.69
     - 2.68
     - 5.55 (ss_1v62_125c_rclow)
   * - VREFI and window (V)
     - 0.211 in 0 to 0.671
     - 0.167 in 0 to 0.748
     - 0.168 in 0 to 0.333 (sf_1v62_m40c)
   * - noise, total (uV)
     - 70.4
     - 54.0
     - 94.9 (ss_1v62_125c_rclow)

At 125 C the terms are 46.9 uV (sampling), 38.3 uV (phase 2), 54.5 uV (held on
C_H) and 13.3 uV (kT/C of C_H) at ss, 1.62 V, and 53.5, 46.4, 40.6 and 5.1 uV
at ff, 1.98 V, against 43.4, 39.1, 39.0 and 5.5 uV at tt, 27 C.

Note that eq. 3 exceeds twice eq. 5 at 2.69 (ss, 125 C) and 3.59 (fs, -40 C) at
two CI corners. That is 19 to 24 uV, far below the 2 mV row, but it is what the
offset-bound check will find (doc/design_review.rst, E7).

Second simulations
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Agreement
   * - reference current
     - ngspice beta multiplier with the sized devices and resistor chain at
       tt 27 C, tt -40 C and 125 C, hh -40 C, ll 125 C (tests/test_reference.py)
     - within 0.7 %
   * - resistor values and coefficients
     - ngspice at -40, 27 and 125 C in tt, hh and ll (tests/test_resistors.py)
     - within 0.0001 %
   * - linear region
     - ngspice op of a 5.04/4 um nfet at tt at about 11, 31 and 78 mV
       of VDS, and of twelve 0.42/4 um units at sf, -40 C at 8 mV
       (tests/test_sizing.py)
     - 5 % in VDS, 10 % in gm and gds
   * - GBW phase 2, phase-2 OTA noise, kT/C of C_H at tt
     - hand calculations (tests/test_sizing.py)
     - 3 %, 25 % (the pair taken as 3/8 of the noise) and 0.2 %
   * - summing-node kT/C
     - hand calculation at 125 C (tests/test_sizing.py)
     - 0.2 %
   * - GBW, A1, A1/A3, VREFI window, OTA current
     - the OTA bench on the extracted layout at all 25 corners (doc/ota.rst)
     - A1/A3 -8 to +5 %, A1 -5 to +14 %, GBW 0 to +23 %, VREFI edge within
       5 mV
