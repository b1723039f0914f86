Bootstrapped switch
===================

Three kinds of switch in the IA carry voltages near mid-supply, where a
transmission gate is nearly off at ss, -40 C, 1.62 V: the input sampling
switches, the phase-2 shorting switch and the PHI3 switches that hold the
auxiliary gates at VTRI. They are one cell, bootstrap_switch, an NMOS switch
whose gate is lifted by a charged capacitor to its input plus about 0.9 VDD, so
its Ron hardly moves over the input range. The S/H will use the same cell.

While CK is low, MN1 and MN10 hold the bottom plate BOT of the boost capacitor
CB at VSS and MP1 charges the top plate TOP to VDD. P sits at VDD through MP3,
so MP2 is off, and the pull-down pair MN8 and MN9 holds the gate G at VSS. When
CK rises, the pair lets go, MN4 pulls P down to BOT, MP2 connects TOP to G and
the main device MS turns on. MN2 then connects BOT to IN through the
transmission gate MN6 and MP4, so CB stands between IN and G and the gate rides
on the input. MN3, driven from G, holds P at BOT while the switch is on, which
MN4 cannot do near the top of the input range.

The switch turns MS off first. CK drives only the first of seven inverters, and
every device of the switch works from their outputs, which switch within a
fraction of a nanosecond while CK itself takes 10 ns. On the falling clock, CKB
turns on MN9 and the pair pulls G to VSS through MN8, whose gate sits at VDD.
MS and MN2 open together. One delay stage later CKD falls: the transmission
gate's nfet MN6 opens, MN4 lets P go and MP3 lifts it to VDD, which turns MP2
off and the dummy MD on. A stage after that CKDB opens the pfet MP4 and MN7
ties Y to VSS, and two stages later CKEB lets MN1 pull BOT to VSS. MN1 sits in
series with MN10 on CKB, so that on the rising clock BOT is let go at the same
edge as G.

The rising clock is not the mirror of this. When CKB falls, MN9 lets go and MP5
lifts X to VDD, and MN8 passes it on to G, so MS and MN2 conduct weakly before
CKD rises one stage later, MN4 pulls P to BOT and MP2 connects TOP. From CKD
rising to CKDB falling the transmission gate's nfet is on while MN7 still holds
Y at VSS, so IN is tied towards VSS for a fraction of a nanosecond. The design
review's probe put that at 17 to 51 fC (V3). The charge leaves IN at the closing
edge, when the loop has a whole phase to restore it. It is part of the closing
charge that the tool counts (Sizing), and the held sample does not see it.

In the first cell the transmission gate opened first, on CK directly, and MN1
pulled BOT down at the same edge. At the top of the range the gate's pfet stayed
on while the slow clock edge, coupled onto BOT, P and Y, pulled them down, and
IN refilled them while MS was still closed (design review F27). That charge
came from the driving node, so a stiff source hid it. From a model of the OTA
output the first cell left -3.2 fC on 2 pF at VDD - 0.3 V (table below).

MN8 is the cascode that keeps the boosted gate off MN9. While the switch is on,
MP5 holds the node X between them at VDD, so that MN8 sees at most the gate
drive less the input's distance from VDD, under VDD. Without MP5, X settled at a
threshold below VDD and MN8 carried 1.71 V from drain to source at VDD - 0.3 V
and fs, -40 C, 1.62 V. The pair must also sink more than MP2 gives while P
still sits at BOT, or it drags TOP, and through CB also BOT, down with G. The
tool sizes it for twice that current at every corner.

The dummy MD, of the main device's size, sits on OUT with its gate on P. P
rises by VDD - VIN after G has fallen, and near VTRI the dummy takes up most of
the charge that the main device leaves on OUT. MPI and MNI make CK1.

The boosted nodes G and TOP reach about twice VDD, so the devices around them
sit in wells of their own. MP1 and MP2 have their n-well at TOP, MN2 to MN4 sit
in a p-well isolated by a deep n-well, with BOT as their bulk, and MN8 sits in a
second isolated p-well tied to X. While the switch is on, no pair of terminals
of any device then sees more than VDD in the settled state, apart from the gate
to bulk of MS, whose channel is inverted. The edges are another matter (see
Limits).

A fixed boosted clock is not used, because the gate level that reaches 1.32 V
of input at ss, -40 C would put nearly 2 V across the gate at a 0.3 V input.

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
   * - IN
     - input
     - the driven side, which the boost capacitor follows
   * - OUT
     - output
     - the capacitor side, with the dummy
   * - CK
     - input
     - on while high, CMOS levels; its complements are made inside

CK1, CK2, CKB, CKD, CKDB, CKE, CKEB, G, P, TOP, BOT, X, R and Y are internal
nets, named so in the sheet and the layout, and the switch bench probes them.

Sizing
------

``lincds size ia`` sizes the main device, the boost capacitor and the pull-down
pair, and writes the cell's groups to [bootstrap.*] of the sizes file. The other
devices keep fixed sizes in lincds/sizing.py. The main device is the candidate
of least gate area whose Ron, taken from the 0.42 um tables with a gate drive of
the boost ratio times VDD and its body at the input level, leaves the sampling
switch and the VREFI switch under 1.4 MOhm in series from 0.3 V to VDD - 0.3 V
at every corner. With a 100 kOhm source that keeps the path under 1.5 MOhm,
which lets a C settle to 10^-4 in the 70 us before PHI1 falls. The smallest
candidate, 0.42/0.15 um, passes with a wide margin, so the switch is kept small
for its charge.

The boost ratio is CB over CB plus what else loads G and TOP: the gates of MS,
MN2, MN3 and MP1 from the tables, and 34 fF of drains, wells and wiring
(design/ia.toml). The allowance is the one that gives the bench's gate drive of
0.902 at tt with the tool's gates, and it holds the n-well junction at TOP
(8.4 fF at tt). CB is the square cap_mim_m3_1 that gives 0.9 at tt, 15.53 um on
a side. With X left to float at a threshold below VDD the same allowance had to
be 78 fF, because G charged X at every closing edge.

The pull-down width is the narrowest of 0.42, 0.84, 2 and 4 um whose pair sinks
twice what MP2 gives at its full gate drive, at every corner. The pair is taken
as one device of twice the length at VGS = VDD, and MP2 at half its gate drive
across it. The 0.42 um pair reaches 1.93 times at fs, 1.98 V, 125 C, so the tool
takes 0.84 um (3.46 times at worst).

The tool also writes the model of the OTA output that the switch bench drives
the switch from, at tt: in phase 2 the closed-loop output resistance (1/beta
over the output transconductance, 882 kOhm) and the output node's capacitance
without the S/H and the ADC (1.09 pF), and in phases 1 and 3 (1 + A1/A3) over
the output transconductance (1923 kOhm) on the phase-1 load without C_H, the
auxiliary gate and the PHI3 switch (0.635 pF), since the auxiliary gate sits
beside C_H on the far side of the switch.

A switch that closes restarts its BOT and boosted nodes from VSS, and its
driving node recharges them. The bench measures this charge, 91.4 fC at VTRI
(0.739 V) at tt, and design/ia.toml records it. The tool counts it as
91.4 fC / 0.739 V = 0.124 pF per side in the phase-1 load, for the PHI3 switch
that each output drives in phases 1 and 3, in eq. 7a and 8. The S/H's switches
enter the phase-2 load with the S/H. With this load eq. 7a binds at ff, 1.98 V,
-40 C, res high, with a margin of 1.511 where phase 2 bound before, and the
current per unit rises from 195 to 197 nA (lincds:miss:phase1_binds).

.. list-table::
   :header-rows: 1

   * - Devices
     - Group
     - Type
     - W/L (um)
   * - MS, MD
     - main, dummy
     - nfet_01v8
     - 0.42/0.15
   * - MN8, MN9
     - pulldown_cascode, pulldown
     - nfet_01v8, MN8 in an isolated p-well at X
     - 0.84/0.15
   * - MP5
     - pulldown_hold
     - pfet_01v8
     - 0.42/0.15
   * - MN1, MN10, MN4
     - reset, reset_series, kick
     - nfet_01v8, MN4 in the isolated p-well at BOT
     - 0.42/0.15
   * - MN2
     - track
     - nfet_01v8, isolated p-well at BOT
     - 0.42/1
   * - MN3
     - hold
     - nfet_01v8, isolated p-well at BOT
     - 0.42/4
   * - MP1
     - charge
     - pfet_01v8, n-well at TOP
     - 0.42/1
   * - MP2
     - pass
     - pfet_01v8, n-well at TOP
     - 0.84/0.3
   * - MP3
     - block
     - pfet_01v8
     - 0.84/0.3
   * - MPI, MPJ, MPK and MNI, MNJ, MNK
     - inverter_p, inverter_n
     - pfet_01v8, nfet_01v8
     - 0.84/0.15 and 0.42/0.15
   * - MPD to MPG and MND to MNG
     - delay_p, delay_n
     - pfet_01v8, nfet_01v8
     - 0.84/0.5 and 0.42/0.5
   * - MN6, MP4
     - input_n, input_p
     - nfet_01v8, pfet_01v8
     - 0.42/0.15
   * - MN7
     - input_reset
     - nfet_01v8
     - 0.42/4
   * - CB
     - boost
     - cap_mim_m3_1
     - 15.53 by 15.53

Switch bench
------------

xschem/bootstrap_switch_tb.sch holds fourteen copies of the cell, all clocked by
one CK of 10 ns edges that is high for 78.5 us in each 125 us, PHI1D's on time
and the longest in the IA, and the bias block, whose VREFI and VTRI drive the
inputs through ideal buffers. Four copies have 5 mV across them at 0.3 V,
VDD/2, VDD - 0.3 V and VTRI and give Ron and the gate drive 23 us into the
second on phase and again at its end. A plain nfet of the VREFI switch's size
gives its Ron at VREFI. One copy charges 5 pF from a 100 kOhm source and the
VREFI switch (0.5 pF on the OTA side), after the source has stepped from 0.3 V
to VDD - 0.3 V while the switch was off. Its error is taken as the VREFI switch
opens, 70 us after CK rose. One copy holds 2 pF at VTRI from a stiff source, and
the charge that it leaves there as it opens is the offset budget's ΔV3.

Eight copies are fed from the model of the OTA output of the sizes file: the
phase-2 model at 0.3 V, VDD/2 and VDD - 0.3 V, and the phase-1 model at VTRI,
the PHI3 switch's case. Four of them hold 2 pF and give the opening charge, and
a 0 V source in each model reads the charge drawn as the switch closes again.
The other four hold 2.2 pF, the S/H's hold capacitor and the ADC, and give the
held error, the held voltage 1 us after the opening edge less the input just
before it.

The wells have junctions that extraction does not report: the n-well at TOP to
the substrate, and the p-wells at BOT and X to their deep n-wells at VDD.
``lincds wells`` reads their areas and perimeters from the drawn GDS (the
n-well shapes that touch the TOP ring, and the deep n-well less its n-well ring
inside each isolated ring), and every copy gets them. The kit's diode models
(sky130_fd_pr__model__parasitic__diode_pd2nw and _pw2dn) stop ngspice's
transient with "timestep too small", in this bench and also alone on one node
driven through a resistor, so the deck takes what the models give at a typical
reverse bias of each well in an operating-point and a small-signal run first,
and adds it to each copy as a leakage current and a capacitor. At 125 C that is
about 98 pA and 42 to 53 fF at BOT (107 um²), 27 pA and 7 to 10 fF at TOP
(23.5 um²) and 22 pA and 8 to 13 fF at X (16.3 um²). At -40 C and 27 C the
leakage printed is the simulator's gmin across the probe, some picoamperes.
The junctions' bias dependence during the edges is left out
(lincds:miss:well_diode_transient).

The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ron_low_kohm, ron_mid_kohm, ron_high_kohm, ron_vtri_kohm
     - Ron at 0.3 V, VDD/2, VDD - 0.3 V and VTRI
   * - ron_vrefi_kohm, series_kohm
     - Ron of the VREFI switch, and the highest of the first three plus it
   * - gate_drive_ratio, gate_end_ratio
     - the least of (G - IN)/VDD over the four level copies, 23 us into the
       on phase and at its end, 78.5 us after CK rose
   * - vgs_max_v
     - the largest G - IN at 0.3 V over the whole run
   * - tracking_ppm
     - the error of the charge on 5 pF, of the step
   * - charge_fc
     - the charge left on 2 pF at VTRI at the opening edge from a stiff input
   * - charge_low_fc, charge_mid_fc, charge_high_fc, charge_vtri_fc
     - the same from the OTA output models
   * - held_low_mv, held_mid_mv, held_high_mv, held_vtri_mv
     - the held error of 2.2 pF from the OTA output models
   * - closing_low_fc, closing_mid_fc, closing_high_fc, closing_vtri_fc
     - the charge that each model's source gives over 20 us from the closing
       edge
   * - gate_off_v
     - the highest G of four copies 1 us after the opening edge
   * - well_forward_v
     - the largest forward bias over the run of MP1's drain to its n-well
       (VDD - TOP) and of MN1's drain to the substrate (VSS - BOT), on the
       step copy, the VDD - 0.3 V copy and the stiff VTRI copy
   * - device_v_ratio, device_v_edge_ratio
     - the largest voltage across any two terminals of any device over VDD,
       outside the edges and at every point (``lincds stress``)

``lincds stress`` reads the devices and their nets from the cell's schematic
netlist and the waveforms that the deck writes, and takes every pair of
terminals of every device of the step copy, the VDD - 0.3 V copy and the stiff
VTRI copy, the gate to bulk of MS left out. The settled figure leaves out 50 ns
before to 200 ns after each edge of the clock and of the step copy's input, and
is printed to 0.1 % of VDD, the simulator's relative tolerance.

Results
-------

All figures below are from one run of the switch bench,
``signoff sim signoff/ia.toml switch`` (the bench of ``signoff run`` alone), on
the extracted cell and bias block at the five CI corners, with the sizes of
design/ia.sizes.toml in this change.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.62 V, 125 C
     - sf, 1.62 V, -40 C
     - fs, 1.62 V, -40 C
     - ff, 1.98 V, 125 C
   * - Ron at 0.3 V (kOhm)
     - 2.58
     - 4.71
     - 2.08
     - 2.90
     - 2.48
   * - Ron at VDD/2 (kOhm)
     - 2.90
     - 5.45
     - 2.31
     - 3.46
     - 2.70
   * - Ron at VDD - 0.3 V (kOhm)
     - 3.19
     - 6.16
     - 2.52
     - 4.07
     - 2.85
   * - Ron at VTRI (kOhm)
     - 2.82
     - 5.36
     - 2.26
     - 3.43
     - 2.62
   * - Ron of the VREFI switch (kOhm)
     - 3.70
     - 9.85
     - 2.92
     - 4.38
     - 3.55
   * - series Ron, row at most 1400 (kOhm)
     - 6.89
     - 16.01
     - 5.44
     - 8.45
     - 6.40
   * - gate drive over VDD, 23 us in
     - 0.901
     - 0.908
     - 0.912
     - 0.906
     - 0.887
   * - gate drive over VDD at 78.5 us, row at least 0.85
     - 0.900
     - 0.905
     - 0.912
     - 0.906
     - 0.878
   * - largest G - IN at 0.3 V (V)
     - 1.73
     - 1.55
     - 1.55
     - 1.55
     - 1.95
   * - tracking error of 5 pF, row at most 100 (ppm)
     - 1.7
     - 1.9
     - 1.0
     - 1.0
     - 8.0
   * - charge into 2 pF at VTRI, stiff input, row within 0.4 (fC)
     - -0.206
     - -0.351
     - -0.225
     - -0.376
     - -0.073
   * - charge at 0.3 V, phase-2 model, printed (fC)
     - 0.416
     - 0.314
     - 0.223
     - 0.365
     - 0.466
   * - charge at VDD/2, phase-2 model, printed (fC)
     - -0.464
     - -0.425
     - -0.478
     - -0.402
     - -0.506
   * - charge at VDD - 0.3 V, phase-2 model, printed (fC)
     - -1.148
     - -0.980
     - -1.086
     - -0.928
     - -1.358
   * - charge at VTRI, phase-1 model, row within 0.4 (fC)
     - -0.213
     - -0.343
     - -0.337
     - -0.372
     - -0.142
   * - held error of 2.2 pF at 0.3 V (mV)
     - 0.188
     - 0.142
     - 0.100
     - 0.166
     - 0.211
   * - held error at VDD/2 (mV)
     - -0.212
     - -0.194
     - -0.218
     - -0.183
     - -0.231
   * - held error at VDD - 0.3 V (mV)
     - -0.522
     - -0.446
     - -0.495
     - -0.422
     - -0.618
   * - held error at VTRI (mV)
     - -0.098
     - -0.156
     - -0.155
     - -0.169
     - -0.065
   * - closing charge at 0.3 V (fC)
     - 15.9
     - 26.2
     - 17.6
     - 26.5
     - 10.3
   * - closing charge at VDD/2 (fC)
     - 121.5
     - 121.7
     - 100.2
     - 121.1
     - 127.0
   * - closing charge at VDD - 0.3 V (fC)
     - 224.4
     - 215.7
     - 179.7
     - 215.0
     - 239.5
   * - closing charge at VTRI (fC)
     - 91.4
     - 108.2
     - 79.0
     - 113.7
     - 80.1
   * - VTRI (V)
     - 0.739
     - 0.752
     - 0.688
     - 0.786
     - 0.719
   * - gate 1 us after opening, row at most 0.1 (V)
     - 2e-08
     - 8e-07
     - 5e-09
     - 8e-09
     - 2e-05
   * - largest forward bias of a well junction, printed, at most 0.4 (V)
     - 0.43
     - 0.37
     - 0.32
     - 0.31
     - 0.58
   * - device voltage over VDD, settled, row at most 1
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - device voltage over VDD, at the edges (printed)
     - 1.254
     - 1.249
     - 1.286
     - 1.296
     - 1.193

The charge at VTRI from the phase-1 model, the binding row, is at most -0.372 fC
(fs, 1.62 V, -40 C), 7 % inside the 0.4 fC of ΔV3, and the stiff copy gives
-0.376 fC there. The two differ by at most 0.112 fC (sf, -40 C). BOT falls by
some hundreds of millivolts before MS is off (design review V5), and IN gives a
few femtocoulombs into it through the transmission gate, which the OTA's node
takes with a dip of a few millivolts. Away from VTRI the dummy no longer matches
the main device, and the charge follows the level: +0.22 to +0.47 fC at 0.3 V
and -0.93 to -1.36 fC at VDD - 0.3 V. Those are printed rows
(``lincds:miss:switch_charge_levels``), and the S/H's differential error row
will hold their difference. The gate drive falls by at most 0.009 of VDD over
the 78.5 us on time (ff, 1.98 V, 125 C, with the well leakage), and the series
Ron stays 87 times under its limit.

The closing charge grows with the level, from 10 to 27 fC at 0.3 V to 180 to
240 fC at VDD - 0.3 V, 159 to 186 fF per volt. Most of it charges BOT's own
capacitance, its well junction and the parasitics of TOP and G, which move up
with BOT.

Before and after
~~~~~~~~~~~~~~~~

The opening charge of the first cell (b84883f) and of this one, both extracted,
from one plain deck outside CI (2 pF loads, the OTA output models of this
change's sizes, VTRI at each corner's value above, no well junctions, relative
tolerance 1e-4). Two runs of the first cell that differed only in the VTRI
copy's model moved the other copies by up to 0.08 fC, which is the deck's
numerical spread.

.. list-table::
   :header-rows: 1

   * - Charge into 2 pF (fC), first cell / this cell
     - tt
     - ss, 1.62 V, 125 C
     - sf, 1.62 V, -40 C
     - fs, 1.62 V, -40 C
     - ff, 1.98 V, 125 C
   * - 0.3 V
     - -0.927 / +0.420
     - -0.144 / +0.312
     - -0.999 / +0.277
     - +0.136 / +0.374
     - -0.660 / +0.488
   * - VDD/2
     - -0.985 / -0.478
     - -0.645 / -0.431
     - -0.526 / -0.473
     - -0.609 / -0.401
     - -1.887 / -0.518
   * - VDD - 0.3 V
     - -3.232 / -1.160
     - -1.898 / -0.988
     - -3.666 / -1.082
     - -2.724 / -0.930
     - -2.710 / -1.378
   * - VTRI
     - -0.502 / -0.209
     - -0.415 / -0.334
     - -0.516 / -0.285
     - -0.427 / -0.350
     - -1.307 / -0.112

The first cell missed 0.4 fC at VTRI at every corner, and by three times at ff,
125 C. At VDD - 0.3 V the charge fell by two to three times.

The charge at VDD - 0.3 V can be estimated from the square law and the model's
overlap, because there the gate's overlap dominates. At tt the gate drive is
0.901 x 1.8 V = 1.62 V. With Cox of
8.3 fF/um² and a threshold of about 0.70 V at 1.5 V of body bias, the channel of
the 0.42/0.15 um main device holds 0.063 um² x 8.3 fF/um² x 0.92 V = 0.48 fC,
of which half reaches OUT, -0.24 fC. Once MS is off, G falls the remaining
2.2 V through the model's overlap (cgdo of 0.245 fF/um, 0.10 fF) and the
extracted 0.27 fF from OUT to G, another -0.81 fC. P then rises by 0.3 V, from
the input to VDD, through the dummy's two overlaps and the extracted 0.51 fF
from OUT to P, +0.21 fC, and the dummy's channel stays off. That gives
-0.84 fC against -1.15 fC from the phase-2 model on the bench (Results). The threshold and the split of the
channel charge are assumed, so this only bounds the size and the sign. Near
VTRI the terms cancel to within their uncertainty, and no such estimate is
useful there.

The bench runs at ngspice's default relative tolerance of 1e-3. The fs and sf
decks of the run above, run again outside CI at 1e-4, moved the charges by at
most 0.032 fC (the charge at 0.3 V at sf) and the binding figure at fs from
-0.372 to -0.370 fC.

Release corners
~~~~~~~~~~~~~~~

One run outside CI, ``signoff sim signoff/ia_pvt.toml switch`` on the same
extracted cell at the 25 corners of the release configuration (16 min on this
machine), gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst of 25
     - At
   * - switch_charge_ota, within 0.4 fC
     - -0.372 fC
     - fs, 1.62 V, -40 C
   * - switch_charge (stiff), within 0.4 fC
     - -0.379 fC
     - fs, 1.62 V, 125 C
   * - switch_gate_end, at least 0.85
     - 0.878
     - ff, 1.98 V, 125 C
   * - switch_series_ron, at most 1400 kOhm
     - 16.4 kOhm
     - ss, 1.62 V, 125 C, res low
   * - switch_tracking, at most 100 ppm
     - 8.8 ppm
     - sf, 1.62 V, 125 C
   * - switch_opens, at most 0.1 V
     - 2.9e-05 V
     - fs, 1.62 V, 125 C
   * - switch_device_voltage, at most 1
     - 1.000
     - all
   * - switch_charge_low, printed
     - +0.538 fC (11 of 25 outside 0.4)
     - fs, 1.98 V, -40 C
   * - switch_charge_mid, printed
     - -0.595 fC (24 outside)
     - sf, 1.98 V, -40 C
   * - switch_charge_high, printed
     - -1.454 fC (25 outside)
     - sf, 1.98 V, -40 C
   * - switch_held_high, printed, 0.59 mV
     - -0.663 mV (9 outside)
     - sf, 1.98 V, -40 C
   * - switch_closing_vtri, printed
     - 71.2 to 116.4 fC
     -
   * - switch_well_forward, printed, 0.4 V
     - 0.579 V (15 outside)
     - ff, 1.98 V, 125 C
   * - switch_device_voltage_edge, printed
     - 1.302 (25 outside)
     - ss, 1.62 V, -40 C

Every row that signoff holds is met at all 25 corners. The charge away from
VTRI, the held error at VDD - 0.3 V, the well's forward bias and the edge
voltage are the misses named in Limits and in the pending list.

Limits
------

The settled device voltage holds, but the edges do not. At the closing edge MS
turns on while OUT still holds its old level, so its gate to drain sees the gate
drive plus the step between IN and OUT until OUT follows, for a few
nanoseconds, and MP1 sees G rise before TOP. MP1's gate to source there is the
largest edge figure of the step copy and of the VDD - 0.3 V copy at fs, 1.62 V,
-40 C (``lincds stress`` in the run of Results). The printed row
switch_device_voltage_edge gives 1.193 to 1.296 VDD at the CI corners, against
1.070 to 1.132 for the first cell, and ``lincds:miss:switch_edge_overstress``
carries it.

At the opening edge the pull-down pair pulls G for one delay stage before P
rises, and in that time it drags TOP through MP2. In the same run TOP fell up to
0.58 V below VDD at 0.3 V (ff, 1.98 V, 125 C) and 0.29 V at VTRI, which
forward-biases MP1's drain to its n-well at TOP, and BOT followed through CB to
0.38 V below VSS. The printed row switch_well_forward gives 0.31 to 0.58 V
against 0.4 V (``lincds:miss:switch_well_forward``). With P lifted on CKE, four
stages after the pair, TOP fell 0.87 V (design review V2). Lifting P on CKB,
with the pair, would couple P's rise into BOT while the transmission gate is
still closed, and that order was not tried. A version that opened the
transmission gate first and pulled G down after it left more charge at VTRI than
the cell with P on CKE at four of the five CI corners (up to -0.62 fC against
-0.47 fC at sf, -40 C, in one plain deck on an earlier layout of this change).

The kit's well diode models cannot run in this transient, so the junctions
enter as their leakage and capacitance at one reverse bias
(``lincds:miss:well_diode_transient``). The leakage is nearly flat in reverse
bias, and the capacitance changes by some tens of percent over the swing of
each well.

If CK is high while VDD comes up, CB is never charged, and the switch stays
nearly off until CK has been low once. The clock generator must hold every phase
low for at least one period after reset.

The dummy cancels the charge near VTRI only. At other levels its channel charge
follows VDD - IN and the main device's does not, so the pedestal of the input
sampling switches moves with the input. Those switches open after the OTA side
floats (bottom-plate order), so their charge does not reach the stored sample.
The budget takes the whole step of one switch as ΔV3, as the bench measures it.
What reaches the offset is the difference between the two sides.
