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

The switch turns MS off before anything else moves. CK drives only the first of
seven inverters, and every device of the switch works from their outputs, which
switch within a fraction of a nanosecond while CK itself takes 10 ns. On the
falling clock, CKB turns on MN9 and the pair pulls G to VSS through MN8, whose
gate sits at VDD. MS and MN2 open together. One and two delay stages later
(CKD, CKDB) the transmission gate releases Y and with it BOT, then CKE lifts P
through MP3, which turns MP2 off and the dummy MD on, and CKEB lets MN1 pull
BOT to VSS. MN1 sits in series with MN10 on CKB, so that on the rising clock BOT
is let go before G rises and IN is never tied to VSS through MN2.

In the first cell the transmission gate opened first, on CK directly, and MN1
pulled BOT down at the same edge. At the top of the range the gate's pfet stayed
on while the slow clock edge, coupled onto BOT, P and Y, pulled them down, and
IN refilled them while MS was still closed (design review F27). That charge
came from the driving node, so a stiff source hid it. From a model of the OTA
output the first cell left -3.3 fC on 2 pF at VDD - 0.3 V (table below).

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
the output transconductance (1923 kOhm) on the phase-1 load without C_H and the
PHI3 switch (0.69 pF).

A switch that closes restarts its BOT and boosted nodes from VSS, and its
driving node recharges them. The bench measures this charge, 95.6 fC at VTRI
(0.739 V) at tt, and design/ia.toml records it. The tool counts it as
95.6 fC / 0.739 V = 0.129 pF per side in the phase-1 load, for the PHI3 switch
that each output drives in phases 1 and 3, in eq. 7a and 8. The S/H's switches
enter the phase-2 load with the S/H. With this load eq. 7a binds at ff, 1.98 V,
-40 C, res high, where phase 2 bound before, and the current per unit rises
from 195 to 197 nA (lincds:miss:phase1_binds).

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

All figures below are from the switch bench in ``signoff run signoff/ia.toml``
(``make check``) on the extracted cell and bias block at the five CI corners,
with the sizes of design/ia.sizes.toml in this change.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.62 V, 125 C
     - sf, 1.62 V, -40 C
     - fs, 1.62 V, -40 C
     - ff, 1.98 V, 125 C
   * - Ron at 0.3 V (kOhm)
     - 2.57
     - 4.68
     - 2.07
     - 2.89
     - 2.47
   * - Ron at VDD/2 (kOhm)
     - 2.90
     - 5.41
     - 2.30
     - 3.44
     - 2.69
   * - Ron at VDD - 0.3 V (kOhm)
     - 3.18
     - 6.11
     - 2.51
     - 4.05
     - 2.84
   * - Ron at VTRI (kOhm)
     - 2.81
     - 5.33
     - 2.25
     - 3.42
     - 2.61
   * - Ron of the VREFI switch (kOhm)
     - 3.70
     - 9.85
     - 2.92
     - 4.38
     - 3.55
   * - series Ron, row at most 1400 (kOhm)
     - 6.88
     - 15.97
     - 5.43
     - 8.43
     - 6.39
   * - gate drive over VDD, 23 us in
     - 0.902
     - 0.911
     - 0.914
     - 0.908
     - 0.890
   * - gate drive over VDD at 78.5 us, row at least 0.85
     - 0.902
     - 0.908
     - 0.914
     - 0.908
     - 0.882
   * - largest G - IN at 0.3 V (V)
     - 1.73
     - 1.56
     - 1.55
     - 1.55
     - 1.93
   * - tracking error of 5 pF, row at most 100 (ppm)
     - 1.7
     - 1.9
     - 1.0
     - 1.0
     - 8.0
   * - charge into 2 pF at VTRI, stiff input, row within 0.4 (fC)
     - -0.209
     - -0.354
     - -0.227
     - -0.378
     - -0.078
   * - charge at 0.3 V, phase-2 model, printed (fC)
     - 0.421
     - 0.316
     - 0.247
     - 0.374
     - 0.457
   * - charge at VDD/2, phase-2 model, printed (fC)
     - -0.470
     - -0.431
     - -0.482
     - -0.407
     - -0.511
   * - charge at VDD - 0.3 V, phase-2 model, printed (fC)
     - -1.150
     - -0.984
     - -1.088
     - -0.928
     - -1.364
   * - charge at VTRI, phase-1 model, row within 0.4 (fC)
     - -0.214
     - -0.351
     - -0.322
     - -0.380
     - -0.140
   * - held error of 2.2 pF at 0.3 V (mV)
     - 0.191
     - 0.143
     - 0.111
     - 0.170
     - 0.207
   * - held error at VDD/2 (mV)
     - -0.214
     - -0.196
     - -0.220
     - -0.185
     - -0.233
   * - held error at VDD - 0.3 V (mV)
     - -0.523
     - -0.448
     - -0.496
     - -0.422
     - -0.620
   * - held error at VTRI (mV)
     - -0.098
     - -0.160
     - -0.148
     - -0.173
     - -0.064
   * - closing charge at 0.3 V (fC)
     - 20.3
     - 28.4
     - 21.8
     - 31.7
     - 11.6
   * - closing charge at VDD/2 (fC)
     - 125.7
     - 124.0
     - 103.0
     - 125.2
     - 130.0
   * - closing charge at VDD - 0.3 V (fC)
     - 227.3
     - 217.0
     - 181.6
     - 217.9
     - 241.3
   * - closing charge at VTRI (fC)
     - 95.6
     - 110.2
     - 81.9
     - 117.5
     - 82.8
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
   * - device voltage over VDD, settled, row at most 1
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - device voltage over VDD, at the edges (printed)
     - 1.357
     - 1.326
     - 1.319
     - 1.316
     - 1.288


The charge at VTRI from the phase-1 model, the binding row, is at most -0.380 fC
(fs, 1.62 V, -40 C), 5 % inside the 0.4 fC of ΔV3, and the stiff copy gives
-0.378 fC there. The two differ by under 0.07 fC at every corner, because
nothing moves BOT or Y before MS is off. Away from VTRI the dummy no longer
matches the main device, and the charge follows the level: +0.25 to +0.46 fC at
0.3 V and -0.93 to -1.36 fC at VDD - 0.3 V. Those are printed rows, and the S/H's
differential error row will hold their difference. The gate drive falls by at
most 0.009 of VDD over the 78.5 us on time (ff, 1.98 V, 125 C, with the well
leakage), and the series Ron stays 88 times under its limit.

The closing charge grows with the level, from 12 to 32 fC at 0.3 V to 182 to
241 fC at VDD - 0.3 V, about 130 fF per volt. Most of it charges BOT's own
capacitance, its well junction and the parasitics of TOP and G, which move up
with BOT.

Before and after
~~~~~~~~~~~~~~~~

The opening charge of the first cell and of this one, both extracted, from one
plain deck outside CI (2 pF loads, the OTA output models of this change's sizes,
VTRI at each corner's value above, no well junctions):

.. list-table::
   :header-rows: 1

   * - Charge into 2 pF (fC), first cell / this cell
     - tt
     - ss, 1.62 V, 125 C
     - sf, 1.62 V, -40 C
     - fs, 1.62 V, -40 C
     - ff, 1.98 V, 125 C
   * - 0.3 V
     - -1.011 / +0.428
     - -0.119 / +0.317
     - -0.991 / +0.295
     - +0.100 / +0.388
     - -0.644 / +0.485
   * - VDD/2
     - -1.016 / -0.480
     - -0.630 / -0.434
     - -0.525 / -0.474
     - -0.587 / -0.404
     - -1.876 / -0.516
   * - VDD - 0.3 V
     - -3.258 / -1.160
     - -1.880 / -0.990
     - -3.654 / -1.082
     - -2.706 / -0.928
     - -2.692 / -1.376
   * - VTRI
     - -0.492 / -0.201
     - -0.401 / -0.336
     - -0.512 / -0.266
     - -0.414 / -0.352
     - -1.303 / -0.104

The first cell missed 0.4 fC at VTRI at every corner, and by three times at ff,
125 C. At VDD - 0.3 V the charge fell by about three times.

The charge at VDD - 0.3 V can be estimated from the square law and the model's
overlap, because there the gate's overlap dominates. At tt the gate drive is 0.902 x 1.8 V = 1.62 V. With Cox of
8.3 fF/um² and a threshold of about 0.70 V at 1.5 V of body bias, the channel of
the 0.42/0.15 um main device holds 0.063 um² x 8.3 fF/um² x 0.92 V = 0.48 fC,
of which half reaches OUT, -0.24 fC. Once MS is off, G falls the remaining
2.2 V through the model's overlap (cgdo of 0.245 fF/um, 0.10 fF) and the
extracted 0.27 fF from OUT to G, another -0.81 fC. P then rises by 0.3 V, from
the input to VDD, through the dummy's two overlaps and the extracted 0.51 fF
from OUT to P, +0.21 fC, and the dummy's channel stays off. That gives
-0.84 fC against -1.06 fC on the bench. The threshold and the split of the
channel charge are assumed, so this only bounds the size and the sign. Near
VTRI the terms cancel to within their uncertainty, and no such estimate is
useful there.

One run outside CI, ``signoff sim signoff/ia_pvt.toml switch`` on the
extracted cell at the 25 corners of the release configuration, is listed in
Release corners below.

Limits
------

The settled device voltage holds, but the edges do not. At the closing edge MS
turns on while OUT still holds its old level, so its gate to drain sees the gate
drive plus the step between IN and OUT until OUT follows, for a few
nanoseconds, and MP1 sees G rise before TOP. At the opening edge at the top of
the range the pull-down pair drags TOP through MP2 before P has risen, and BOT
and P follow it to about 0.64 V below VSS, so MP3 carries more than VDD and
MN1's drain junction is briefly forward-biased. The printed row
switch_device_voltage_edge gives 1.288 to 1.357 VDD at the CI corners, against
1.070 to 1.132 for the first cell, and ``lincds:miss:switch_edge_overstress``
carries it. Lifting P before the pair pulls G would keep TOP in place at
mid-range, but P's rise would then couple into BOT while the transmission gate
is still closed, and that order was not tried on the layout. A version that
opened the transmission gate first and pulled G down after it left more charge
at VTRI than this one at four of the five CI corners (up to -0.62 fC against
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
