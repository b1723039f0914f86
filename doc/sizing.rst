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
       on each output, 0.07 pF on each mirror node and 0.04 pF on each
       auxiliary gate, taken from the extracted OTA
   * - [settling]
     - ε of 0.13 % in phase 2 and 1 % in phase 1, margin 1.5 at the worst
       corner
   * - [offsets]
     - 3-sigma Voff1 + ΔV1 of 5 mV, ΔV3 of 0.2 mV (the switch bench's step,
       doc/switch.rst), and 0.01 mV of PHI1 charge step at the OTA input.
       The 5 mV is the plan's share of the input pair alone, for input devices
       of at least 40 um² of gate. The mismatch of the mirrors, the sources
       and the triode devices is not counted, and the OTA's Voff1 under
       mismatch is larger. No run of the project gives it yet (signoff/pending,
       ia:spec:offset*).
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
   VTRI is the gate-source voltage of a copy of M11 on one unit of current plus
   a PTAT drop, which the tool searches before the auxiliary pair in each round
   (doc/bias.rst, VTRI). The cascode offsets (0.28 V and 0.22 V at 27 C) are
   the reference current on resistors too, so they scale PTAT over the corners.
7. The start-up circuit is an nfet injector (0.42 um wide) that pulls VBP down,
   driven from a node that an always-on stack of 0.42/8 pfets pulls up and a
   four-unit mirror of the reference pulls down. The injector is the shortest
   that leaks under 1 % of the reference at 0.05 V of gate and drives at least
   ten times it. The stack holds ten 0.42 um units, and its unit length is the
   shortest whose current stays under half of what the mirror sinks.
8. The bootstrapped switch's main device is the candidate of least gate whose
   series Ron with the VREFI switch (0.42/0.15 um) stays under 1.4 MOhm from
   0.3 V to VDD - 0.3 V at every corner, and its boost capacitor the square MIM
   that gives a boost ratio of 0.9 at tt against the gates on the boosted node
   and 34 fF of the rest (doc/switch.rst). The ratio of each corner sets the
   gate drive for Ron, and Ron at VTRI gives the PHI3 switch's pole with C_H.
   The pull-down pair that opens the switch is the narrowest that sinks twice
   what the pass device gives at every corner. The charge that the PHI3 switch
   draws as it closes (design/ia.toml) enters the phase-1 load as 0.124 pF per
   side, and the tool writes the model of the OTA output that the switch bench
   uses into the sizes file.
   After the search, C_H gives way one unit at a time while phase 1 binds at
   the final current step, because the search ranks C_H at a coarser step.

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
CI corners. With a table at every width it was -2.3 to +4.2 % against the
bench's ideal PTAT bias. With the bias block and the present sizes it is +3.9
to +10.0 % (``lincds check ia`` after ``signoff run``).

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
   * - series Ron
     - bootstrapped sampling switch at its highest over the input range plus
       the VREFI switch at most 1.4 MOhm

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
pair gives 0.37 of the OTA noise power at tt (``make sizes``), near the 3/8 of
the plan's review.

Results
-------

These figures come from ``make sizes`` with ΔV3 of 0.2 mV, in the change that
added the bootstrapped switch (build/sizes/ia.sizing.md). The report gives
101.6 s for the run.

.. list-table::
   :header-rows: 1

   * - Choice
     - Value
   * - bias current per unit at tt, 27 C
     - 195 nA
   * - input pair
     - 16 units of 5/0.5 um
   * - triode devices
     - 2 (M11) and 6 (M13) units of 0.42/1 um
   * - C_H
     - 4 units, 2.0 pF
   * - VREFI at tt, 27 C
     - 0.357 V
   * - VTRI drop at tt, 27 C
     - 160 mV, on a copy of M11
   * - reference resistor
     - 9 segments of 0.35/39.54 um, 362.7 kOhm
   * - VREFI, VTRI, NMOS and PMOS cascode resistors
     - 45, 21, 36 and 28 segments of 38.3 to 39.9 um
   * - start-up
     - injector 0.42/0.5 um, stack of 10 pfet units of 0.42/8 um
   * - bootstrapped switch
     - nfet 0.42/0.15 um, boost capacitor 15.675 by 15.675 um

The switch repair (doc/switch.rst) moved these. With the PHI3 switch's
closing load in phase 1, eq. 7a binds at ff_1v98_m40c_rchigh with a margin of
1.511, the current per unit is 197.0 nA, the reference resistor 9 segments of
0.35/39.14 um (359.1 kOhm), the VTRI and NMOS cascode resistors 20 and 35
segments, the boost capacitor 15.53 by 15.53 um and the pull-down pair
0.84/0.15 um (``make sizes`` in that change). The rest of this section
gives the change that added the bootstrapped switch.

Phase 2 binds, at ff, 1.98 V, -40 C with res and cap high
(ff_1v98_m40c_rchigh), where the phase-2 GBW is 1.507 times the eq. 7b floor.
With the triode gates at VTRI phase 2 binds at every one of the 25 corners, and
the input pair of 0.5 um, which needs the least current for phase 2, now passes
every other limit too, so the current fell from 279 to 194 nA in the change
that built the bias block. With ΔV3 of 0.2 mV it is 195 nA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - worst over all corners
   * - GBW phase 2 (kHz)
     - 614
     - 399 (ff_1v98_m40c_rchigh)
   * - unity-gain frequency, phase-2 load (kHz)
     - 606
     - 396 (ff_1v98_m40c_rchigh)
   * - GBW phase 1 / eq. 7a floor (kHz)
     - 750 / 259
     - 486 (ff_1v98_m40c_rchigh) / 320 (fs_1v98_m40c)
   * - A1
     - 39030
     - 27582 (sf_1v62_m40c)
   * - A1/A3
     - 23.8
     - 20.1 to 29.6
   * - eq. 3 / eq. 5
     - 1.25
     - 1.38 (ss_1v62_125c_rclow)
   * - VTRI (V)
     - 0.739
     - 0.67 to 0.79
   * - phase-1 output at 3 sigma (mV)
     - 119
     - 148 (fs_1v98_m40c)
   * - supply current (uA)
     - 2.91
     - 4.34 (ss_1v62_125c_rclow)
   * - noise, total (uV)
     - 66.3
     - 79.1 (ss_1v62_125c_rclow)

At 125 C the noise terms are 46.8 uV (sampling), 40.4 uV (phase 2), 31.0 uV
(held on C_H) and 3.5 uV (kT/C of C_H) at ss, 1.62 V, against 43.3, 40.1, 30.0
and 3.1 uV at tt, 27 C. The sizing report has no point taken at a table's edge,
and test_no_point_is_taken_at_a_tables_edge holds that.

Predictions against the OTA bench
---------------------------------

``lincds check ia`` holds the tool's figures to the OTA bench on the extracted
netlist at the five CI corners, and CI runs it after sign-off (``make
predictions``). It runs no deck of its own. A1, GBW, A3, A1/A3, the OTA's
supply current and the bias current per unit come from the rows ota_a1,
ota_gbw, ota_a3, ota_a1_over_a3, ota_supply and ota_bias_current of ``signoff
run signoff/ia.toml`` (spec/values.csv), after report.json has shown that the run
was made from the same sizes file. Every row must come from the extracted
netlist, and the last four are printed rows bounded only by zero. The tool's
side is build/sizes/ia.predictions.csv, which ``lincds size ia`` writes beside
the sizes. A figure more than 20 % off fails the command unless signoff/pending
lists it as ``lincds:miss:prediction_FIGURE_CORNER`` with its reason, and a listed row
whose figure is within 20 % fails it too. Our own aim is 5 %, which CI does not
hold.

The figures below are from ``make predictions`` after ``signoff run`` in the
change that added the bootstrapped switch, with the OTA biased by the bias block.
The deviation is the prediction over the bench, less 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v62_125c
     - sf_1v62_m40c
     - fs_1v62_m40c
     - ff_1v98_125c
   * - GBW, phase-2 load (kHz), tool / bench
     - 606 / 586
     - 576 / 538
     - 403 / 387
     - 409 / 392
     - 856 / 850
   * - A1, tool / bench
     - 39030 / 37568
     - 41798 / 39298
     - 27582 / 25329
     - 28539 / 25938
     - 37537 / 35975
   * - A3, tool / bench
     - 1642 / 1660
     - 1878 / 1938
     - 1152 / 1111
     - 1039 / 1030
     - 1495 / 1563
   * - A1/A3, tool / bench
     - 23.8 / 22.6
     - 22.3 / 20.3
     - 24.0 / 22.8
     - 27.5 / 25.2
     - 25.1 / 23.0
   * - OTA supply current (uA), tool / bench
     - 1.56 / 1.54
     - 1.80 / 1.73
     - 1.08 / 1.05
     - 1.08 / 1.06
     - 2.16 / 2.23
   * - bias current per unit (nA), tool / bench
     - 195.0 / 194.2
     - 224.7 / 217.7
     - 135.2 / 134.2
     - 135.4 / 134.7
     - 270.1 / 280.9

The largest deviation is +10.0 %, A1 at fs, -40 C. The tool's A1 lies 3.9 to
10.0 % above the bench and its A1/A3 5.0 to 9.8 % above, while A3 lies within
4.4 %. With the sizes of the change that built the bias block the tool's A3 was
28.1 % (sf) and 23.5 % (fs) above the bench at -40 C, and both rows were listed
misses. They are now +3.7 and +0.9 %, so the two rows were met and dropped with
this change (doc/design_review.rst, E15). The bias current comes from the bias
block on both sides, and the tool's beta multiplier agrees with it within
3.9 %. In the change before the bias block, with the bench's ideal PTAT bias
and the triode gates at VREF, every figure lay within 4.2 %, after three terms
were mended in the tool: the tables of every width, the OTA's own drains and
wiring in the load, and the mirror pole, whose phase margin lay within 2.5
degrees of the bench's.

We compared the tool with the release run once outside CI, at the 25 corners
of ``signoff sim signoff/ia_pvt.toml ota`` against build/sizes/ia.predictions.csv
of the same sizes. Every figure lies within 15.3 % of the bench, and 48 of the
150 lie beyond 5 %. The largest are A1/A3 +15.3 %, A1 +14.3 % and GBW +8.9 % at
ss, 1.62 V, -40 C with res and cap low, and A3 -7.7 % at ff, 1.62 V, 125 C with
res and cap high. The bias current lies within 4.2 % at every corner.

Offset-bound check
------------------

``lincds offset-bound ia`` computes eq. 3 from the simulated A1 and A3 of the OTA
bench (the rows ota_a1 and ota_a3 of the sign-off run, with the same checks as
above) at each CI corner, with the design's α (5 mV over 0.2 mV) and a = 10, and fails when it
is more than twice the eq. 5 bound, naming the corner and both values. Pending
rows ``lincds:miss:offset_bound_CORNER`` are read as in the prediction check. CI
runs it (``make offset-bound``). With ΔV3 of 0.2 mV, α is 25, and in the
change that added the bootstrapped switch it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - A1/A3, bench
     - eq. 3 (uV)
     - eq. 5 (uV)
     - ratio
   * - tt
     - 22.64
     - 13.0
     - 10.3
     - 1.26
   * - ss_1v62_125c
     - 20.27
     - 13.7
     - 10.1
     - 1.36
   * - sf_1v62_m40c
     - 22.81
     - 14.6
     - 12.6
     - 1.16
   * - fs_1v62_m40c
     - 25.19
     - 14.1
     - 12.4
     - 1.13
   * - ff_1v98_125c
     - 23.01
     - 13.1
     - 10.5
     - 1.24

The planted fault ``aux_pair_breaks_offset_bound`` gives the auxiliary pair
six times the triode length. Its copy runs the OTA's spec alone
(signoff/ia_ota.toml, the OTA and the bias block under the IA's name) and then
``make offset-bound``, which must fail. On a faulted copy outside CI the
check's own function gave eq. 3 at 3.5 (sf, 1.62 V, -40 C) to 75 times eq. 5.
More units do not do it, because A3 hardly follows them and A1 falls with A3
at 125 C (tests/faults/aux_pair_long.patch gives the figures).

With ΔV3 of 0.1 mV (α of 50) and the sizes of the change that built the bias
block, the ratio ran from 1.10 to 1.15. Before that, with the triode gates at
VREF = VDD/2, the check read 2.71 at ss_1v62_125c and 3.69 at fs_1v62_m40c,
both listed misses. Those two rows of signoff/pending were dropped.

With ΔV3 of 0.1 mV, the planted fault of five times the auxiliary units
(tests/faults/aux_pair_five_times.patch) no longer tripped this check. A1/A3
then only halved, 22.4 to 11.0 at tt, because gm13 is about I / (VG - VT)
whatever the units, and one run of the check on the faulted copy outside CI
read at most 1.53 (ff, 125 C). With the present sizes the faulted OTA in the
faults check of ``signoff run`` gives A1/A3 of 8.9 to 10.4 (9.1 at tt), and eq. 3
computed from its A1 and A3 as this check computes it, once outside CI, is 2.28
times eq. 5 at tt and 1.11 to 1.94 at the other CI corners. The check would
therefore fail the faulted copy at tt, but CI does not run it on that copy. The
fault is ``aux_pair_five_times`` and is caught by the ota_a1 row, since A1 falls
to 2809 at ff, 1.98 V, 125 C (doc/design_review.rst, E14).

Second simulations
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Agreement
   * - reference current
     - ngspice beta multiplier with the sized devices, resistor chain and pfet
       mirror at tt 27 C, tt -40 C and 125 C, hh -40 C, ll 125 C
       (tests/test_reference.py)
     - within the test's 5 % at each corner and 2 % in the ratio of 125 C to
       -40 C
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
       (``lincds check ia`` in CI, which fails beyond 20 %) and once at all 25
     - within 10.0 % at the CI corners and 15.3 % at all 25, in the runs of
       the change that added the bootstrapped switch
   * - mirror pole
     - the bench's phase margin at the five CI corners, worked out once
       outside CI
     - within 2.5 degrees
   * - auxiliary gate capacitance
     - Cox W L of the six 0.42/1 um units (test_aux_gate_loads_the_phase1_output)
     - 20 %
   * - VREF transmission gate Ron at ss, -40 C, 1.62 V
     - one ngspice op probe of the 0.84/0.15 um gate at 0.81 V
     - 647 kOhm against 393 kOhm, because the linear-region surface is taken
       through 60 mV steps, about three UT at -40 C, where a device near
       threshold is already saturated
