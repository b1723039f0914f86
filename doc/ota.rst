OTA of the instrumentation amplifier
====================================

The OTA is the fully differential amplifier at the centre of the instrumentation
amplifier (IA). It keeps the topology of *Micropower High-Performance SC Building
Block for Integrated Low-Level Signal Processing*, section II: a PMOS input pair in
weak inversion, NMOS mirrors of ratio 3 with triode degeneration, and PMOS current
sources at the outputs. We added weak-inversion cascodes to both output branches,
because the kit's devices alone give A1 of only a few hundred. The degeneration
devices of the diode side (M11, M12) have their gates at VREF. Those of the output
side (M13, M14) form the auxiliary pair, whose gates are driven from the outputs in
phases 1 and 3 and held on C_H in phase 2.

Each side works the same way. The input transistor (M1) drives the diode M3, which
mirrors three times its current through M5 and the cascode M15 into the output. The
source M6 with its cascode M17 supplies the matching current from VDD. When the
auxiliary gate sits at VREF, M13 matches M11 and the output common mode settles at
VREF.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - INP, INN
     - input
     - main inputs, common mode VREFI
   * - OUTP, OUTN
     - output
     - OUTP rises with INP
   * - AUXP, AUXN
     - input
     - auxiliary inputs, the gates of M13 and M14 (AUXP acts on OUTP)
   * - VREF
     - input
     - gates of M11 and M12, VDD/2
   * - VBP
     - input
     - gate of the tail M9 and of the sources M6 and M7
   * - VBNC, VBPC
     - input
     - gates of the NMOS and PMOS cascodes

Devices
-------

Every device is built from equal units of the size below, and the schematic gives
each device its unit count as its multiplier. ``lincds size ia`` chooses them
(doc/sizing.rst) and writes them to build/sizes/, where xschem and the layout
generator read them. design/ia.sizes.toml is the committed record of that output.
The unit bias current is 279 nA at tt, 27 C.

.. list-table::
   :header-rows: 1

   * - Devices
     - Group
     - Type
     - Unit W/L (um)
     - Units per device
   * - M9
     - tail
     - pfet_01v8
     - 4 / 4
     - 2
   * - M1, M2
     - pair
     - pfet_01v8
     - 5 / 2
     - 4
   * - M3, M4
     - diode
     - nfet_01v8
     - 2 / 2
     - 1
   * - M11, M12
     - degeneration
     - nfet_01v8
     - 0.42 / 8
     - 2
   * - M5, M8
     - mirror
     - nfet_01v8
     - 2 / 2
     - 3
   * - M13, M14
     - aux
     - nfet_01v8
     - 0.42 / 8
     - 6
   * - M15, M16
     - ncascode
     - nfet_01v8
     - 4 / 4
     - 1
   * - M17, M18
     - pcascode
     - pfet_01v8
     - 8 / 4
     - 1
   * - M6, M7
     - source
     - pfet_01v8
     - 4 / 4
     - 3

The triode devices are made of long units (0.42/8) rather than half as many
0.42/4 units, so that M11 and M13 have even unit counts. That lets both pairs sit
in a common-centroid pattern, and it keeps the W/L and so the triode conductance
of the earlier 0.42/4 choice.

Layout
------

Magic's sky130A generators draw one unit cell for each device size and one guard
ring for each device group. klayout.db places the units in rows and wires them (the
build's ``lincds layout`` step). The rows are these:

- the input pair, ABBA over BAAB with a dummy at each end of both rows, inside an
  n-tap ring to VDD and a p-tap ring to VSS;
- the tail and the sources, interdigitated in one row, with the tail's two units in
  the middle;
- the PMOS cascodes and the NMOS cascodes, each pair in a row of its own;
- the mirrors, interdigitated so that the two sides mirror each other, with the
  diodes in the middle;
- the auxiliary pair (two rows, ABBAAB over BAABBA) and the diode-side
  degeneration (two rows, BA over AB), inside one p-tap ring.

Every group has its own ring, p-tap to VSS around NMOS and n-tap to VDD around
PMOS, and every row ends in dummies whose terminals are tied to the ring's supply.
Each terminal drops a via onto a short vertical met2 stub, which reaches a
horizontal met3 track in the channel above or below its row. The tracks run to one
vertical met2 trunk per net at the right-hand side, where the ports are labelled.
The GDS stays under build/gds/.

Open-loop bench
---------------

The bench (xschem/ota_ac.sch) holds four copies of the OTA. In each, the outputs
drive their own auxiliary gates through 1 TOhm with 1 F to ground, so the
operating point has the auxiliary loop closed while the AC analysis sees the gates
held, as in phase 2. One copy carries the phase-2 load, one carries C_H, and one
is driven at its auxiliary inputs for A3. The fourth is swept in input common mode
at DC for the VREFI window. The loads are built from the kit's MIM unit, so they
follow the capacitor corner. Per side, the phase-2 load is the S/H (4 units) and
the CMFB sensing capacitor (1 unit) to ground, the feedback unit in series with
the 10 input units, and 0.3 pF of ADC and wiring. The C_H load is 4 hold units,
the CMFB unit and 0.1 pF of wiring. At tt that is 3.26 pF and 2.60 pF.

The bench biases the OTA the way the bias block will. An ideal PTAT voltage (the
beta multiplier's ΔVGS at 27 C, over the segment count) drives one segment of the
reference resistor (res_high_po), so the bias current follows the resistor's
corner and temperature coefficient. Every bias current copies it. VREFI is PTAT,
0.210 V at 27 C. VBP comes from a diode-connected source unit, VBNC from a diode
cascode unit sitting on 0.28 V, and VBPC from a diode cascode unit hanging 0.22 V
below VDD. These values come from the sizes file.

To run it on the schematic while designing, use
``signoff sim signoff/ia.toml ota --schematic --corner tt``, which adds the
models, the temperature and the cells to the deck. The figures are these:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - a1_ph2, a3_ph2, a1_over_a3
     - differential gain at 0.01 Hz from the main inputs (A1) and from the
       auxiliary inputs (A3), and their ratio
   * - gbw_ph2, pm_ph2
     - unity-gain frequency and phase margin of A1 with the phase-2 load
   * - a1_ch, gbw_ch, pm_ch
     - the same with C_H (A3 is a DC gain and does not depend on the load)
   * - supply_ua
     - current of the OTA's own VDD pin
   * - bias_na
     - the bias current per unit, as sensed in the reference resistor
   * - tail_vsd
     - source-drain voltage of the tail at the bench's VREFI
   * - vrefi_min, vrefi_max
     - the input common modes at which an input transistor, or the tail,
       has 0.15 V left across it. The input pair keeps more than 0.15 V down
       to 0 V at every corner, so vrefi_min is printed as its floor of 0 V.

Results
-------

These figures were made by ``signoff run signoff/ia.toml`` and ``signoff sim
signoff/ia.toml ota`` on the extracted netlist (Magic's extraction, 639 fF of
wiring capacitance in all), in the change that drew a gm/ID table at every unit
width. Each corner's log is in
build/signoff/ia/spec/ota/CORNER/run.log. The three rows ota_a1, ota_gbw and
ota_phase_margin of signoff/ia.toml hold the plan's targets (A1 of at least
2·10^4, GBW of at least 280 kHz with the phase-2 load and at least 60 degrees of
phase margin) at every CI corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, 125 C
     - sf, 1.62 V, -40 C
     - fs, 1.62 V, -40 C
     - ff, 1.98 V, 125 C
   * - A1
     - 52612
     - 37135
     - 53087
     - 70156
     - 37805
   * - A3
     - 4121
     - 6432
     - 4219
     - 12286
     - 2259
   * - A1/A3
     - 12.8
     - 5.8
     - 12.6
     - 5.7
     - 16.7
   * - GBW, phase-2 load (kHz)
     - 716.7
     - 578.1
     - 574.0
     - 571.4
     - 911.5
   * - phase margin, phase-2 load (deg)
     - 74.6
     - 71.5
     - 76.0
     - 72.8
     - 72.8
   * - A1, C_H
     - 52612
     - 37135
     - 53088
     - 70157
     - 37805
   * - GBW, C_H (kHz)
     - 885.6
     - 704.4
     - 706.8
     - 699.3
     - 1130.9
   * - phase margin, C_H (deg)
     - 71.1
     - 67.7
     - 72.8
     - 69.1
     - 68.8
   * - bias current per unit (nA)
     - 279.0
     - 316.9
     - 195.9
     - 195.9
     - 395.6
   * - supply current (uA)
     - 2.21
     - 2.50
     - 1.55
     - 1.55
     - 3.13
   * - VREFI (V)
     - 0.210
     - 0.279
     - 0.163
     - 0.163
     - 0.279
   * - tail Vsd (V)
     - 0.522
     - 0.452
     - 0.287
     - 0.353
     - 0.754
   * - VREFI window (V)
     - 0 to 0.669
     - 0 to 0.657
     - 0 to 0.333
     - 0 to 0.413
     - 0 to 1.027

Every target is met at every CI corner. The tightest are A1 at ss and ff, 125 C
(about 3.7·10^4 against 2·10^4), GBW at fs and sf, -40 C (571 kHz against
280 kHz) and phase margin with C_H at ss, 125 C (67.7 degrees). The bias current
follows the resistor, so it ranges from 196 nA at the -40 C corners (res high)
to 396 nA at ff, 125 C (res low). The window is narrowest at sf, -40 C, 1.62 V,
where VREFI (0.163 V) is 0.17 V below its upper edge. A1/A3 moves from 5.9
to 17 over the corners, because the triode conductance of M13 follows VREF minus
the NMOS threshold.

Over the full ranges
--------------------

We ran the same bench once outside CI at the 25 corners of the release
configuration (``signoff sim signoff/ia_pvt.toml ota``, on the extracted
netlist), with the sizes of the change that drew a gm/ID table at every unit
width. The OTA's three rows are met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Where
     - Greatest
     - Where
   * - A1
     - 27161
     - ss, 1.62 V, 125 C, res and cap low
     - 88951
     - ss, 1.62 V, -40 C, res and cap low
   * - GBW, phase-2 load (kHz)
     - 556.2
     - ff, 1.62 V, 125 C, res and cap high
     - 944.5
     - ff, 1.98 V, -40 C
   * - phase margin, phase-2 load (deg)
     - 61.7
     - ss, 1.62 V, 125 C, res and cap low
     - 77.9
     - ff, 1.98 V, -40 C, res and cap high
   * - phase margin, C_H (deg)
     - 56.8
     - ss, 1.62 V, 125 C, res and cap low
     - 75.1
     - ff, 1.98 V, -40 C, res and cap high
   * - A1/A3
     - 4.6
     - ss, 1.62 V, 125 C, res and cap low
     - 40.1
     - ff, 1.98 V, -40 C, res and cap high
   * - bias current per unit (nA)
     - 189
     - ff, 1.98 V, -40 C, res and cap high
     - 423
     - ss, 1.62 V, 125 C, res and cap low
   * - VREFI window margin (V)
     - 0.169
     - sf, 1.62 V, -40 C
     - 0.793
     - fs, 1.98 V, 125 C

The window margin is vrefi_max less the bench's VREFI. With the gates of M13 at
VREF = VDD/2, A1/A3 spreads by a factor of 9, mostly with the supply. The sizing
binds on that: at ff, 1.98 V, -40 C with res and cap high, eq. 7a with
A1/A3 = 40.1 binds (the tool predicted 41.1 and a margin of 1.508). Note that the
phase margin with C_H falls to 56.8 degrees at ss, 1.62 V, 125 C with res and cap
low, which no row holds yet.

Predictions of the sizing tool
------------------------------

The sizing report predicts the same figures from the gm/ID tables, and
``lincds check ia`` holds A1, A3, A1/A3, GBW with the phase-2 load, the OTA's
supply current and the bias current to this bench at the five CI corners in CI.
The check fails beyond 20 %. In the run of the change that drew a table at every
unit width every figure lay within 4.2 % (the bias current at ff, 125 C). The table of figures, the
terms that were mended and the comparison over all 25 corners are in
doc/sizing.rst (Predictions against the OTA bench).

Hand calculations
-----------------

Before the sizing tool took over, with the first bias of 0.15 uA per unit and
2.8 pF of ideal load, we compared the tt figures once with a calculation from the
operating point of the schematic netlist (ngspice ``.op`` of the bench at tt, one
run outside CI). The unit sizes were the same as now.
M1 carries 149 nA with gm = 2.68 uS, and M5 carries 2.98 times the current of M3,
so the output transconductance is 7.97 uS per side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Calculation
     - Value
     - Schematic
     - Extracted
   * - GBW, 2.8 pF
     - 7.97 uS / (2π · 2.8 pF)
     - 453 kHz
     - 458 kHz
     - 449 kHz
   * - GBW, C_H
     - 7.97 uS / (2π · 2.0 pF)
     - 634 kHz
     - 638 kHz
     - 618 kHz
   * - A1
     - 7.97 uS times the output resistance of 5.0 GOhm (the NMOS cascode over
       the degenerated mirror, 5.5 GOhm, in parallel with the PMOS cascode over
       the source, 57 GOhm)
     - 4.0·10^4
     - 4.0·10^4
     - 4.0·10^4
   * - A3
     - gm13 · gm5' / (gds13 + gm5') = 0.406 uS, times 5.0 GOhm
     - 2.0·10^3
     - 2.0·10^3
     - 2.0·10^3
   * - VREFI upper edge, sf, -40 C
     - 1.62 V - 0.15 V - abs(Vgs) of 1.12 V (the plan's probe at 0.25 uA)
     - 0.35 V
     - 0.356 V
     - 0.356 V

Each cascode's resistance is ro_c + ro + (gm_c + gmb_c) ro_c ro, with the
operating-point values of the same run. Below the NMOS cascode, ro of M5 is raised
by its degeneration to 17 MOhm. Here gm5' (12.5 uS) is gm5 with its body and output
conductance, and gds13 is the triode conductance of the six units of M13
(24.6 uS). The calculations agree with the simulations within 4 %, which rules out
a lost factor of 2 in the loads, the mirror ratio or the output resistance.
