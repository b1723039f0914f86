Sizing the instrumentation amplifier
====================================

``lincds size ia`` sizes the OTA, its bias reference, the switches and the
capacitors of the instrumentation amplifier from the design inputs in
design/ia.toml and the gm/ID tables. It evaluates every choice at each of the 25
corners of the specification (the CI corners of signoff/ia.limits.toml and the
release corners of signoff/ia_pvt.limits.toml), with the resistor and capacitor
corners and the resistor's temperature coefficient, and writes four files into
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
   * - ia.predictions.csv
     - the OTA bench's figures (GBW with the phase-2 load, A1, A3, A1/A3, the
       OTA's supply current and the bias current) as the tool predicts them at
       every corner, for ``lincds check ia``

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
       wiring on each OTA input, and the OTA's own drains and wiring, 0.035 pF
       on each output and 0.07 pF on each mirror node, taken from the
       extracted OTA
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

Every device is looked up in the table of its own unit width (doc/gmid.rst), and
a width without tables is refused. With tables at 5 um only, the tool put A1/A3
at 68 at its worst corner where the extracted OTA showed 146. With a second
width of 0.42 um the mirrors, tail, cascodes and reference were still read from
the 5 um table, and the tool's A1 was 2 to 8 % above the extracted bench at the
CI corners. With a table at every width it is -3 to +4 %.

The load of each output holds the OTA's own drains and wiring besides the S/H,
ADC, CMFB unit and feedback branch, and the floors take the GBW of eq. 8 with it.
The closed loop crosses over near GBW/12, far below the OTA's second pole, so the
floors need nothing more. The OTA bench, though, measures the open-loop
unity-gain frequency, which the mirror pole lowers by 2 to 4 %. The tool
therefore also gives that pole, the diode's degenerated conductance
gm3 / (1 + gms3/g11) against the gates of M3 and M5 and the mirror node's drains
and wiring, and the unity-gain frequency of the two poles, which is what
``lincds check ia`` compares with the bench.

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

These figures come from ``make sizes`` in the change that drew a table at every
unit width (build/sizes/ia.sizing.md). It took 102 s on one core here.

.. list-table::
   :header-rows: 1

   * - Choice
     - Value
   * - bias current per unit at tt, 27 C
     - 270 nA
   * - input pair
     - 4 units of 5/2 um
   * - triode devices
     - 2 (M11) and 6 (M13) units of 0.42/8 um
   * - C_H
     - 4 units, 2.0 pF
   * - VREFI at tt, 27 C
     - 0.210 V
   * - reference resistor
     - 7 segments of 0.35/36.83 um, 263.2 kOhm
   * - VREFI resistor
     - 20 segments of 0.35/38.115 um, 777.7 kOhm
   * - start-up
     - injector 0.42/0.5 um, stack of 7 pfet units

Phase 1 binds, at ff, 1.98 V, -40 C with res and cap high
(ff_1v98_m40c_rchigh), where A1/A3 reaches 42 and the phase-1 GBW is 1.505
times the eq. 7a floor of 455 kHz.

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
   * - unity-gain frequency, phase-2 load (kHz)
     - 700
     - 545
     - 521 (ff_1v62_125c_rchigh)
   * - GBW phase 1 / eq. 7a floor (kHz)
     - 898 / 151
     - 685 / 455
     - 663 (ff_1v62_125c_rchigh)
   * - PHI3 window floor (kHz)
     - 167
     - 430
     -
   * - A1
     - 52895
     - 44662
     - 26068 (ss_1v62_125c_rclow)
   * - A3
     - 3948
     - 1052
     -
   * - A1/A3
     - 13.4
     - 42.4
     - 4.7 to 42.4
   * - eq. 3 / eq. 5
     - 1.56
     - 1.17
     - 4.95 (ss_1v62_m40c_rclow)
   * - phase-1 output at 3 sigma (mV)
     - 67
     - 212
     - 212
   * - supply current (uA)
     - 3.73
     - 2.71
     - 5.61 (ss_1v62_125c_rclow)
   * - VREFI and window (V)
     - 0.210 in 0 to 0.670
     - 0.166 in 0 to 0.748
     - 0.167 in 0 to 0.333 (sf_1v62_m40c)
   * - noise, total (uV)
     - 70.0
     - 53.6
     - 94.4 (ss_1v62_125c_rclow)

At 125 C the terms are 46.9 uV (sampling), 38.0 uV (phase 2), 54.1 uV (held on
C_H) and 13.3 uV (kT/C of C_H) at ss, 1.62 V, and 53.5, 46.0, 40.3 and 5.1 uV
at ff, 1.98 V, against 43.4, 38.7, 38.5 and 5.5 uV at tt, 27 C. The sizing
report has no point taken at a table's edge.

Predictions against the OTA bench
---------------------------------

``lincds check ia`` holds the tool's figures to the OTA bench on the extracted
netlist at the five CI corners, and CI runs it after sign-off (``make
predictions``). It runs no deck of its own. A1 and GBW come from the ota_a1 and
ota_gbw rows of ``signoff run signoff/ia.toml`` (spec/values.csv, after
report.json has shown that the run was made from the same sizes file), and A3,
A1/A3, the OTA's supply current and the bias current per unit, which no row
holds, from ``signoff sim signoff/ia.toml ota`` (build/check/ota.sim.txt). The
sim's own A1 and GBW must agree with the run's within 0.1 %. The tool's side is
build/sizes/ia.predictions.csv, which ``lincds size ia`` writes beside the sizes.
A figure more than 20 % off fails the command unless signoff/pending lists it
as ``lincds:miss:prediction_FIGURE_CORNER`` with its reason, and a listed row
whose figure is within 20 % fails it too. Our own aim is 5 %.

The figures below are from ``make predictions`` in the change that drew a table
at every unit width. The deviation is the prediction over the bench, less 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v62_125c
     - sf_1v62_m40c
     - fs_1v62_m40c
     - ff_1v98_125c
   * - GBW, phase-2 load (kHz), tool / bench
     - 700 / 694
     - 575 / 562
     - 574 / 556
     - 568 / 554
     - 859 / 885
   * - A1, tool / bench
     - 52895 / 51988
     - 36755 / 37800
     - 53436 / 52079
     - 71053 / 68330
     - 38719 / 38021
   * - A3, tool / bench
     - 3948 / 3986
     - 6188 / 6395
     - 4089 / 4042
     - 11878 / 11678
     - 2190 / 2225
   * - A1/A3, tool / bench
     - 13.40 / 13.04
     - 5.94 / 5.91
     - 13.07 / 12.89
     - 5.98 / 5.85
     - 17.68 / 17.09
   * - OTA supply (uA), tool / bench
     - 2.160 / 2.135
     - 2.498 / 2.423
     - 1.554 / 1.497
     - 1.546 / 1.498
     - 2.934 / 3.026
   * - bias current per unit (nA), tool / bench
     - 270.0 / 270.0
     - 312.2 / 306.7
     - 194.2 / 189.6
     - 193.2 / 189.6
     - 366.7 / 382.9

The largest deviations are +3.3 % for GBW (sf, -40 C), +4.0 % for A1 (fs, -40 C),
-3.2 % for A3 (ss, 125 C), +3.4 % for A1/A3 (ff, 125 C), +3.8 % for the supply
(sf, -40 C) and -4.2 % for the bias current (ff, 125 C), so every figure meets our
5 % aim at the CI corners. Before this change the GBW was 2 to 9 % high. Three
terms made that up, each found with the bench's deck run outside CI:

- the tables: the mirrors, tail, cascodes and reference were read from the 5 um
  table, which moved A1 by 2 to 8 %;
- the load: the OTA's own drains and wiring (7 fF and 21 to 27 fF per output)
  were left out. A fit of the unity-gain frequency at two loads on the schematic
  bench gave the 7 fF, and the extracted netlist the wiring;
- the mirror pole: the bench measures where the open-loop gain crosses 1, 2 %
  (tt) to 4 % (ss, 125 C) below the single-pole figure |A(f)| f that the same deck
  gives at 20 kHz. With the diode's conductance against 77 fF of gates and 70 fF
  of drains and wiring, the tool puts the pole at 3.0 MHz at tt, and the phase
  margin that this pole alone leaves (76.9, 71.9, 78.4, 74.0 and 75.5 degrees at
  the five corners) lies within 2.5 degrees of the bench's (74.8, 71.9, 76.2,
  73.2 and 73.0).

What is left follows mostly from the bias current. The bench drives the OTA from
an ideal PTAT voltage on a res_high_po segment, while the tool's current is that
of the beta multiplier, which tests/test_reference.py holds to ngspice within
0.7 %. The two differ by +2.5 % to -4.2 % at the CI corners, and the GBW and the
supply follow them. The bias block of the next change replaces the bench's
PTAT source, and this difference with it.

We ran the same comparison once outside CI at the 25 corners of the release
configuration (``signoff sim signoff/ia_pvt.toml ota`` on the same build, read
with the check's own readers). Every figure lies within 15 % of the bench, but
18 lie beyond 5 %, all at the ss corners at -40 C and at ss, 1.62 V, 125 C with
res and cap low, and at ff, 1.62 V. The largest are A3 +14.9 % and the bias
current +7.5 % at ss_1v62_m40c_rclow, A1 -9.6 % at ss_1v62_125c_rclow, and GBW
+6.6 % at ss_1v62_m40c and ss_1v98_m40c. At ss, -40 C the bench's PTAT current is
5 to 7.5 % below the beta multiplier's, and GBW, supply and A1 follow it. A1 at
ss, 125 C, res low is the one figure that the current does not explain (+2.8 %
of current, -9.6 % of A1), and points at the output conductance of the cascodes
hot at the slow corner.

Offset-bound check
------------------

``lincds offset-bound ia`` computes eq. 3 from the simulated A1 and A3 of the OTA
bench (build/check/ota.sim.txt) at each CI corner, with the design's α (5 mV over
0.1 mV) and a = 10, and fails when it is more than twice the eq. 5 bound, naming
the corner and both values. Pending rows ``lincds:miss:offset_bound_CORNER`` are
read as in the prediction check. CI runs it (``make offset-bound``). In the change
that drew a table at every unit width it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - A1/A3, bench
     - eq. 3 (uV)
     - eq. 5 (uV)
     - ratio
   * - tt
     - 13.04
     - 9.8
     - 6.2
     - 1.58
   * - ss_1v62_125c
     - 5.91
     - 19.5
     - 7.3
     - 2.68, listed
   * - sf_1v62_m40c
     - 12.89
     - 9.9
     - 6.2
     - 1.60
   * - fs_1v62_m40c
     - 5.85
     - 19.3
     - 5.4
     - 3.56, listed
   * - ff_1v98_125c
     - 17.09
     - 8.9
     - 7.3
     - 1.23

The two CI corners where A1/A3 sits near 6 break the check, as the sizing had
predicted (2.63 and 3.55). They stay listed until the tracking triode bias of the
bias block narrows the spread. Over the 25 release corners the bench gives nine
corners beyond the factor, up to 4.47 at ss_1v62_m40c_rclow. The planted fault
``aux_pair_offset_bound`` (tests/faults/aux_pair_three_times.patch) gives the
auxiliary pair three times its units. On a copy outside CI the check then read
4.04 at tt, 3.70 at sf, -40 C and 2.87 at ff, 125 C, three corners that are not
listed, and signoff's faults check requires exactly that failure.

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
     - ngspice op of a 4/4 um nfet at tt at three currents, 1.0, 2.8 and
       6.4 uA, and of twelve 0.42/4 um units at sf, -40 C at 8 mV
       (tests/test_sizing.py)
     - 5 % in VDS, 10 % in gm and gds
   * - GBW phase 2, mirror pole, phase-2 OTA noise, kT/C of C_H at tt
     - hand calculations (tests/test_sizing.py)
     - 3 %, 10 %, 25 % (the pair taken as 3/8 of the noise) and 0.2 %
   * - summing-node kT/C
     - hand calculation at 125 C (tests/test_sizing.py)
     - 0.2 %
   * - GBW, A1, A3, A1/A3, OTA and bias current
     - the OTA bench on the extracted layout at the five CI corners
       (``lincds check ia`` in CI) and once at all 25
     - within 5 % at the CI corners, within 15 % at all 25
   * - mirror pole
     - the bench's phase margin at the five CI corners
     - within 2.5 degrees
   * - VREF transmission gate Ron at ss, -40 C, 1.62 V
     - one ngspice op probe of the 0.84/0.15 um gate at 0.81 V
     - 647 kOhm against 393 kOhm, because the linear-region surface is taken
       through 60 mV steps, about three UT at -40 C, where a device near
       threshold is already saturated
