gm/ID tables
============

The sizing tool reads its transistors from gm/ID tables of the kit's nfet_01v8 and
pfet_01v8, built by ngspice from the kit models on every clean build. One deck per
device and condition holds one transistor for every table length, all on the same
gate, drain and body sources, so the models are loaded once and a nested DC sweep
of VGS and VDS covers every length at once. The deck repeats the sweep at each body
bias and writes one binary raw file per bias, which lincds turns into
build/gmid/DEVICE_CORNER_VDD_TEMP.csv (for example
build/gmid/pfet_01v8_sf_1v62_m40c.csv). The tables are never committed.

``lincds tables build/gmid`` builds them all, one ngspice run per core at a time,
each in its own folder under build/gmid/runs/ and with one thread. It prints a line
as each run finishes. The tables are written to build/gmid/partial/ and moved into
build/gmid/ only when every run has succeeded. A failed run removes them all, so a
later step finds either the whole set or none. ``make tables`` runs it.

Every transistor carries the instance parameters that the kit's xschem symbols
write for one finger (drain and source areas and perimeters, and 0.29/W squares of
series resistance), so the tables see the same device as our netlists.

Conditions and grid
-------------------

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - process corner
     - tt, ss, ff, sf, fs
   * - supply end
     - 1.62 V and 1.98 V at each corner, and tt at 1.80 V
   * - temperature end
     - -40 C and 125 C at each corner and supply, and tt at 27 C
   * - width
     - 5 um and 0.42 um, nf = 1, for every length
   * - L (um)
     - 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.55, 0.6, 0.7, 0.85, 1, 1.5, 2, 3, 4, 6, 8
   * - VGS
     - 0 to the supply in steps of 30 mV
   * - VDS
     - 60 mV to the supply in steps of 60 mV
   * - VSB
     - 0, 0.3, 0.6, 0.9 and 1.2 V (reverse bias)

That makes 21 conditions per device and width, and 84 tables. The 0.42 um tables
(named like nfet_01v8_w0p42_tt_1v80_27c) are there because a narrow device carries
about a fifth less current per um than a 5 um one at the same bias: twelve
0.42/4 um units at sf, -40 C with 0.857 V of gate carry 1.78·10^-7 A/um at 8 mV
of VDS, where a 5 um device carries 2.22·10^-7 A/um (one run outside CI). The
sizing tool looks each device up at the table width nearest to its own. The lengths hold every edge of
the model's length bins (0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um) and points
inside them. VDS starts one step above 0, since the drain current there is zero.
The VGS step was 20 mV at first. At 30 mV the sweeps and files have a third fewer
points, and the check below moved from at most 0.27 % to at most 0.58 %. Quiet
builds on two cores took 184 s at 20 mV and 175 s at 30 mV, a difference smaller
than the host's spread, while the files shrank from about 510 MB to 340 MB.

Columns
-------

Voltages of the pfet are magnitudes (VSG, VSD and VBS), so both devices read the
same way. Each row is one grid point.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Meaning
   * - l_um, vsb, vds, vgs
     - um, V
     - the grid point, at the terminals
   * - id_w
     - A/um
     - drain current over W
   * - gm_id
     - 1/V
     - gm over ID
   * - gm_gds
     -
     - intrinsic gain
   * - ft
     - Hz
     - gm / (2π Cgg)
   * - vth, vdsat
     - V
     - the model's threshold and saturation voltage at that bias
   * - cgg_w
     - F/um
     - gate capacitance over W, overlaps included

The first line of every file names the kit, device, corner, supply, temperature and
width, and says that lincds wrote it. The values come from the model's own
operating point (the BSIM4 instance inside the kit's subcircuit), taken back to the
terminals. The model's gm, gds and capacitances belong to the device inside its
source and drain resistance, and the drops across those resistances give them. The
resistance degenerates gm by 1 + Rs(gm + gmbs + gds) + Rd gds, and the inner source
follows the gate by gm Rs, which takes that share of the gate-source capacitance off
Cgg. At L = 0.15 um and gm/ID = 5 the model's own values are 3 to 7 % higher, and
the corrected ones agree with the terminals within 0.3 % (check below). At the long
lengths of this design the correction is below 0.1 %. The tables leave out
ngspice's GMIN across the junctions, which adds 1e-12 S to each junction in a
simulation and is about 9 % of gds for a 5/4 pfet at 0.7 nA.

Lookup
------

``gmid.load(root, device, corner, vdd, temp)`` reads one table and checks its
first line against the condition asked for. ``Table.lookup(l, vds, vsb, gm_id=...)``
then returns the bias point as a dictionary of VGS, every column, the inversion
coefficient IC and the slope factor n. It takes exactly one of gm_id, ic and
id_w. For example, the OTA's input pair at tt, 27 C:

.. code-block:: python

   from lincds import gmid
   pair = gmid.load("build/gmid", "pfet_01v8", "tt", 1.8, 27)
   point = pair.lookup(2.0, 0.5, gm_id=25.0)
   point["id_w"], point["vgs"], point["gm_gds"]

The target is found on each grid curve around the point, and the results are then
interpolated: quadratically in log L within one model bin and in VSB, and linearly
in VDS. At a fixed gm/ID the other quantities hardly move with the threshold
voltage, while at a fixed VGS they move a lot, and the model's slopes jump at the
bin edges. gm/ID is inverted on the strong-inversion side of its peak, at the first
crossing. At -40 C the pfet's gm/ID rises again by about 1 /V (from near 21 to near
22) between about 1 and 50 nA/um, so a value there can be reached three times, and
the lowest VGS is the one returned. IC is ID/W over the ID/W at which gm/ID has
fallen to 1/(0.5 + sqrt(1.25)) = 0.618 of its peak (the simple EKV interpolation),
and n is 1/(UT times the peak).

Below 0.25 um gm/gds of the nfet is not monotonic in L. A probe outside CI at tt,
27 C, VDS = 0.5 V, VSB = 0 and gm/ID = 15 gave 31.6 at 0.18 um, 25.9 at 0.2 um and
43.8 at 0.25 um, which three grid points cannot follow. The lookup therefore
refuses a length below 0.25 um that is not on the grid. A length outside 0.15 to
8 um, a VDS or VSB outside the grid, a target beyond the curve, a missing table, a
garbled file and an unknown kit each fail with a message that names them.

Checks
------

``lincds tables-check build/gmid build/gmid/check`` runs in CI after the tables. At
two biases per device in the 5 um tables, and at the first of them again in the
0.42 um tables, it looks up the table at tt, 1.80 V, 27 C and simulates a
single transistor there in ngspice, with GMIN taken out. One bias lies between the
grid points of L, VSB, VDS and VGS. The other is in strong inversion at the least
length, where the series resistance matters most. The simulated ID, gm and gds come
from the terminal current, by central differences of 1 mV in VGS and 30 mV in VDS,
and Cgg from the gate current of an AC run at 1 MHz. So none of them passes through
the model's operating-point values that the table is built from. Each figure must
agree within 2 %. The figures below are from that command's run on the tables of
this change.

.. list-table::
   :header-rows: 1

   * - Device and bias
     - ID/W
     - gm/ID
     - gm/gds
     - Cgg/W
     - fT
   * - nfet, L = 3.5 um, VDS = 0.5 V, VSB = 0.2 V, gm/ID = 20
     - +0.11 %
     - -0.23 %
     - -0.26 %
     - +0.02 %
     - -0.18 %
   * - nfet, L = 0.15 um, VDS = 0.5 V, VSB = 0.1 V, gm/ID = 5
     - -0.06 %
     - +0.08 %
     - -0.20 %
     - +0.01 %
     - -0.09 %
   * - pfet, L = 2.5 um, VSD = 0.5 V, VBS = 0.2 V, gm/ID = 15
     - -0.16 %
     - -0.23 %
     - -0.58 %
     - -0.01 %
     - -0.45 %
   * - pfet, L = 0.15 um, VSD = 0.5 V, VBS = 0.1 V, gm/ID = 5
     - +0.05 %
     - -0.11 %
     - -0.27 %
     - +0.02 %
     - -0.12 %
   * - nfet, W = 0.42 um, L = 3.5 um, VDS = 0.5 V, VSB = 0.2 V, gm/ID = 20
     - -0.10 %
     - -0.30 %
     - -0.29 %
     - -0.00 %
     - -0.46 %
   * - pfet, W = 0.42 um, L = 2.5 um, VSD = 0.5 V, VBS = 0.2 V, gm/ID = 15
     - -0.04 %
     - -0.23 %
     - -0.48 %
     - -0.00 %
     - -0.31 %

The errors are the table's value over the simulated one, less 1.

The same command checks weak inversion against the hand figure. At low current
gm/ID approaches 1/(n UT), and n must lie between 1.2 and 1.6. It is taken from the
largest gm/ID of the curve at L = 1, 2, 4 and 8 um, VDS = VDD/2 and VSB = 0, at
tt, 27 C and tt, 125 C. At these lengths the largest gm/ID lies at or near VGS = 0.

.. list-table::
   :header-rows: 1

   * - Device
     - L = 1 um
     - L = 2 um
     - L = 4 um
     - L = 8 um
   * - nfet_01v8, 27 C
     - 1.409
     - 1.440
     - 1.422
     - 1.428
   * - nfet_01v8, 125 C
     - 1.413
     - 1.446
     - 1.429
     - 1.437
   * - pfet_01v8, 27 C
     - 1.285
     - 1.220
     - 1.251
     - 1.252
   * - pfet_01v8, 125 C
     - 1.285
     - 1.220
     - 1.251
     - 1.253

n moves by less than 0.01 between 27 C and 125 C, so the tables' peak gm/ID falls
with UT as it should. The pfet at L = 2 um is the closest to a limit, 0.02 above 1.2.

Accuracy between grid lengths
-----------------------------

``lincds tables-check --survey build/gmid build/gmid/survey`` makes the same
comparison at 14 lengths between the grid points from 0.27 to 7 um, at gm/ID of 8,
15 and 22, with VDS = 0.5 V and VSB = 0.1 V. It prints only and is not run in CI.
One run outside CI, on the tables of this change, gave 420 figures, none beyond 2 %:

.. list-table::
   :header-rows: 1

   * - Figure
     - nfet, largest error
     - pfet, largest error
   * - ID/W
     - +1.70 % (0.35 um, gm/ID = 22)
     - +1.10 % (0.27 um, gm/ID = 22)
   * - gm/ID
     - -0.41 % (7 um, gm/ID = 22)
     - -0.40 % (0.27 um, gm/ID = 15)
   * - gm/gds
     - -1.58 % (0.52 um, gm/ID = 15)
     - -1.74 % (5 um, gm/ID = 8)
   * - Cgg/W
     - +0.11 % (0.35 um, gm/ID = 22)
     - +0.31 % (2.5 um, gm/ID = 22)
   * - fT
     - +1.26 % (0.35 um, gm/ID = 22)
     - -1.04 % (0.35 um, gm/ID = 22)

Most of the largest errors lie near the short end of a model bin (0.27, 0.35, 0.52
and 5 um). The grid lengths 0.55, 0.6 and 0.85 um were added after an earlier survey
of this kind found the nfet's gm/gds beyond 2 % between 0.5 and 1 um.

Against the plan's probe
------------------------

The plan lists gate-source voltages of a diode-connected pfet of 20/2 and nfet of
4/4 at 0.25 uA, from an operating-point probe of the kit models. The same current
densities (12.5 nA/um at L = 2 um and 62.5 nA/um at L = 4 um) looked up in the
tables at VDS = 0.9 V give the vgs_weak column of build/gmid/summary.csv:

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet, plan (V)
     - nfet, tables (V)
     - pfet, plan (V)
     - pfet, tables (V)
   * - tt, 27 C
     - 0.550
     - 0.547
     - 0.949
     - 0.938
   * - ss, -40 C
     - 0.618
     - 0.615
     - 1.094
     - 1.083
   * - sf, -40 C
     - 0.574
     - 0.571
     - 1.122
     - 1.112
   * - fs, -40 C
     - 0.630
     - 0.627
     - 1.044
     - 1.032
   * - ff, 125 C
     - 0.463
     - 0.459
     - 0.750
     - 0.736

The nfet agrees within 4 mV. The pfet reads 10 to 14 mV lower because of its width.
A probe at tt, 27 C (diode-connected, one run outside CI) gave 0.949 V for 20/2 at
0.25 uA and 0.937 V for 5/2 at 62.5 nA, the table's own width and current density.

Slowest corners
---------------

The kit's sf and fs sections do not follow their names, so we rank the corners by
the tables. build/gmid/summary.csv holds two figures per device and condition: ID/W
at full drive (L = 0.15 um, VGS = VDS = VDD) and the weak-inversion gate voltage
above. ``lincds tables`` prints the ranking.

.. list-table::
   :header-rows: 1

   * - Device
     - Least drive
     - Largest weak-inversion VGS
   * - nfet_01v8
     - ss, at both supply and both temperature ends
     - fs, at both supply and both temperature ends
   * - pfet_01v8
     - ss, at both supply and both temperature ends
     - sf, at both supply and both temperature ends

So ss is the slowest corner for both devices at full drive. In weak inversion,
where this design's input pair and mirrors sit, fs has the slowest nfet (0.627 V against 0.615 V at ss, 1.62 V, -40 C)
and sf the slowest pfet (1.112 V against 1.083 V at ss, 1.62 V, -40 C). In weak inversion ff is not the fastest either:
its pfet needs 29 mV more than fs. Worst cases must therefore be found at
every corner.

Plots
-----

``lincds tables`` also draws build/gmid/nfet_01v8.png and build/gmid/pfet_01v8.png.
Each shows gm/ID against ID/W and gm/gds against gm/ID at L = 0.15, 1 and 4 um and
VDS = 0.6 V, at the five corners and both temperature ends at 1.62 V, with tt at
27 C for reference. The corners nearly coincide at 1 and 4 um in gm/ID against
ID/W, because there the kit's corners mostly shift the threshold.

Run time
--------

We timed ``make tables`` from an empty build/gmid with the process held to two
cores (``taskset -c 0,1``), so that it ran two workers as on a 2-core machine, and
with nothing else running. It took 175 s, of which 167 s were the 42 sweeps and
their tables and the rest the plots. A sweep took 7.8 s on average (5.8 to 10.6 s),
and loading the kit's model library is most of it. That load alone took 3.4 s at the
start of the work and 4.1 to 7.4 s on the same host at the end, so the build time
moves with the host and keeps little margin on 3 minutes. In the CI run of this
change on a fresh clone, also held to two cores, the sweeps took 145 s. The CSV
files came to 7 to 10 MB each and about 340 MB in all.

The tables have since grown to five body biases and a second width, 84 in all.
In the CI run of the change that added the sizing tool (a fresh clone held to two
cores), the 84 sweeps took 256 s, 5.1 to 7.4 s each, and the CSV files came to
about 14 MB each and 1.2 GB in all.
