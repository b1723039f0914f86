OTA of the instrumentation amplifier
====================================

The OTA is the fully differential amplifier at the centre of the instrumentation
amplifier (IA). It keeps the topology of *Micropower High-Performance SC Building
Block for Integrated Low-Level Signal Processing*, section II: a PMOS input pair in
weak inversion, NMOS mirrors of ratio 3 with triode degeneration, and PMOS current
sources at the outputs. We added weak-inversion cascodes to both output branches,
because the kit's devices alone give A1 of only a few hundred. The degeneration
devices of the diode side (M11, M12) have their gates at VTRI from the bias block
(doc/bias.rst), which tracks their threshold with a PTAT overdrive. Those of the
output side (M13, M14) form the auxiliary pair, whose gates are driven from the
outputs in phases 1 and 3 and held on C_H in phase 2.

Each side works the same way. The input transistor (M1) drives the diode M3, which
mirrors three times its current through M5 and the cascode M15 into the output. The
source M6 with its cascode M17 supplies the matching current from VDD. With the
offset loop closed, the auxiliary gate settles where M13 matches M11, so the output
common mode in phase 1 sits near VTRI. The CMFB of the IA moves it to VREF in
phase 2.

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
   * - VTRI
     - input
     - gates of M11 and M12, from the bias block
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
The unit bias current is 195 nA at tt, 27 C.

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
     - 5 / 0.5
     - 16
   * - M3, M4
     - diode
     - nfet_01v8
     - 2 / 2
     - 1
   * - M11, M12
     - degeneration
     - nfet_01v8
     - 0.42 / 1
     - 2
   * - M5, M8
     - mirror
     - nfet_01v8
     - 2 / 2
     - 3
   * - M13, M14
     - aux
     - nfet_01v8
     - 0.42 / 1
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

The triode devices have even unit counts, so that both pairs sit in a
common-centroid pattern.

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

The bench (xschem/ota_ac.sch) holds three copies of the OTA. In each, the outputs
drive their own auxiliary gates through 1 TOhm with 1 F to ground, so the
operating point has the auxiliary loop closed while the AC analysis sees the gates
held, as in phase 2. One copy carries the phase-2 load, one carries C_H, and one
is driven at its auxiliary inputs for A3. The loads are built from the kit's MIM unit, so they
follow the capacitor corner. Per side, the phase-2 load is the S/H (4 units) and
the CMFB sensing capacitor (1 unit) to ground, the feedback unit in series with
the 10 input units, and 0.3 pF of ADC and wiring. The C_H load is 4 hold units,
the CMFB unit and 0.1 pF of wiring. At tt that is 3.26 pF and 2.60 pF.

The bench biases the OTA from one instance of the bias block (xbias, cell
bias), so no ideal source is left but the supplies, VREF and the inputs. xbias
gives VBP, VBNC, VBPC and VTRI to all three copies, and the input sources are
referred to its VREFI. A bench pfet of the bias sources' size (4/4 um), on a
supply of its own with its drain at VREF, senses the bias current per unit.

The VREFI window has a bench of its own, ota_window (xschem/ota_window_tb.sch):
one copy of the OTA on the bias block, each output on its own auxiliary gate,
swept in input common mode at DC. In the AC deck, under the simulator settings
that signoff uses, every point of that sweep needed gmin stepping with the other
three copies in the circuit, and the sweep took 70 s of the deck's 75 s at tt
(one run of the tt deck outside CI). Alone it gives the same window edges, to
the printed digits, in a few seconds.

To run it on the schematic while designing, use
``signoff sim signoff/ia.toml ota --schematic --corner tt`` (and ``ota_window``),
which adds the models, the temperature and the cells to the deck. The figures are
these:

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
     - the bias current per unit, as the bench's sensing pfet copies it
   * - vrefi, vtri
     - VREFI and VTRI from the bias block, at the operating point
   * - vrefi_margin
     - the nearer distance of VREFI to an edge of its window, from ota_window
       (row ota_vrefi_margin, at least 50 mV)
   * - vtri_margin
     - the output range left at the nearer end (0.4 V and VDD - 0.3 V) when
       the phase-1 output at 3 sigma, A1/A3 times the design's 5 mV budget,
       sits about VTRI (row ota_vtri_margin, at least 0 V). The bench has no
       mismatch, and signoff/pending (ia:spec:offset*) gives what mismatch does
   * - tail_vsd
     - source-drain voltage of the tail at the bench's VREFI
   * - vrefi_min, vrefi_max
     - from ota_window, the input common modes at which an input transistor, or the tail,
       has 0.15 V left across it. The input pair keeps more than 0.15 V down
       to 0 V at every corner, so vrefi_min is printed as its floor of 0 V.

Results
-------

These figures were made by ``signoff run signoff/ia.toml`` and ``signoff sim
signoff/ia.toml ota`` on the extracted netlists of ota and bias (Magic's
extraction), with the sizes of the change that added the bootstrapped switch
(ΔV3 of 0.2 mV, two units of M11). Each corner's log is in
build/signoff/ia/spec/ota/CORNER/run.log. The rows ota_a1, ota_gbw and
ota_phase_margin of signoff/ia.cells.toml hold the plan's targets (A1 of at
least 2·10^4, GBW of at least 280 kHz with the phase-2 load and at least 60
degrees of phase margin) at every CI corner, and ota_vrefi_margin and
ota_vtri_margin the bias block's (doc/bias.rst).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, 125 C
     - sf, 1.62 V, -40 C
     - fs, 1.62 V, -40 C
     - ff, 1.98 V, 125 C
   * - A1
     - 37568
     - 39298
     - 25329
     - 25938
     - 35975
   * - A3
     - 1660
     - 1938
     - 1111
     - 1030
     - 1563
   * - A1/A3
     - 22.6
     - 20.3
     - 22.8
     - 25.2
     - 23.0
   * - GBW, phase-2 load (kHz)
     - 585.9
     - 538.3
     - 387.0
     - 391.6
     - 850.0
   * - phase margin, phase-2 load (deg)
     - 75.3
     - 74.8
     - 78.1
     - 78.2
     - 71.8
   * - GBW, C_H (kHz)
     - 724.3
     - 661.2
     - 477.4
     - 483.3
     - 1052.5
   * - phase margin, C_H (deg)
     - 71.9
     - 71.4
     - 75.3
     - 75.4
     - 67.6
   * - bias current per unit (nA)
     - 194.2
     - 217.7
     - 134.2
     - 134.7
     - 280.9
   * - supply current (uA)
     - 1.54
     - 1.73
     - 1.05
     - 1.06
     - 2.23
   * - VREFI (V)
     - 0.357
     - 0.467
     - 0.273
     - 0.274
     - 0.483
   * - VTRI (V)
     - 0.738
     - 0.751
     - 0.687
     - 0.785
     - 0.718
   * - tail Vsd (V)
     - 0.588
     - 0.500
     - 0.347
     - 0.429
     - 0.802
   * - VREFI window upper edge (V)
     - 0.899
     - 0.907
     - 0.519
     - 0.619
     - 1.293
   * - VREFI margin (V)
     - 0.357
     - 0.440
     - 0.246
     - 0.274
     - 0.483
   * - output range left about VTRI (V)
     - 0.225
     - 0.250
     - 0.173
     - 0.259
     - 0.203

Every target is met at every CI corner without mismatch, with the phase-1
output taken at the design's 5 mV budget. What mismatch does to the offset
loop is given in signoff/pending (ia:spec:offset*). The tightest are A1 at sf
and fs, -40 C (25329 and 25938 against 2·10^4), and GBW at the same corners
(387 and 392 kHz against 280 kHz). A1 equals with both loads, so only the first is
printed. With the triode gates at VTRI, A1/A3 lies between 20.3 and 25.2 at the
CI corners, a spread of 1.24, where it ran from 5.7 to 16.7 with the gates at
VREF = VDD/2. The bias current follows the reference resistor, from 134 nA at
the -40 C corners (res high) to 281 nA at ff, 125 C (res low).

Over the full ranges
--------------------

We ran the same bench once outside CI at the 25 corners of the release
configuration (``signoff sim signoff/ia_pvt.toml ota``, on the extracted
netlists), with the sizes of the change that added the bootstrapped switch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Where
     - Greatest
     - Where
   * - A1
     - 25329
     - sf, 1.62 V, -40 C
     - 42419
     - fs, 1.98 V, 125 C
   * - GBW, phase-2 load (kHz)
     - 387.0
     - sf, 1.62 V, -40 C
     - 872.7
     - ss, 1.62 V, 125 C, res and cap low
   * - phase margin, phase-2 load (deg)
     - 70.6
     - ss, 1.62 V, 125 C, res and cap low
     - 78.4
     - ff, 1.98 V, -40 C, res and cap high
   * - A1/A3
     - 17.5
     - ss, 1.62 V, -40 C, res and cap low
     - 29.3
     - ff, 1.98 V, -40 C, res and cap high
   * - VREFI window margin (V)
     - 0.246
     - sf, 1.62 V, -40 C
     - 0.483
     - ff, 1.98 V, 125 C
   * - output range left about VTRI (V)
     - 0.163
     - sf, 1.62 V, 125 C
     - 0.292
     - ss, 1.62 V, -40 C, res and cap low

A1 now holds 2·10^4 at every release corner. With the sizes of the change that
built the bias block it fell to 18898 at sf, 1.98 V, 125 C and 19797 at sf,
1.62 V, 125 C, and this run gives 31632 and 31105 there. One target is still
missed. The A1/A3 spread is 1.68 to 1 on the bench against the 1.47 that the
tool predicts, because the tool's A1/A3 lies 15 % above the bench's at ss,
1.62 V, -40 C, res low, where the bench's is least. It stays on signoff/pending
as lincds:miss:ratio_spread_release until the tool's cold triode model is
mended and the sizing is renewed.

Predictions of the sizing tool
------------------------------

The sizing report predicts the same figures from the gm/ID tables, and
``lincds check ia`` holds A1, A3, A1/A3, GBW with the phase-2 load, the OTA's
supply current and the bias current to this bench at the five CI corners in CI.
The check fails beyond 20 %. In the run of the change that added the bootstrapped
switch the largest deviation is +10.0 % (A1 at fs, -40 C). The tool's A3 at sf
and fs, -40 C, which was 28.1 and 23.5 % high with the sizes before, is now
+3.7 and +0.9 %, so those two listed misses were met and dropped with this
change. The table of figures, the terms that were mended and the comparison
over all 25 corners are in doc/sizing.rst (Predictions against the OTA bench).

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
