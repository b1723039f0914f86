gm/ID tables
============

The sizing tool reads its transistors from gm/ID tables of the kit's nfet_01v8 and
pfet_01v8, built by ngspice from the kit models on every clean build. One deck per
device and condition holds one transistor for every table width and length, all on
the same gate, drain and body sources, so the models are loaded once and a nested
DC sweep of VGS and VDS covers every device at once. The deck repeats the sweep at
each body bias and writes one binary raw file per bias, which lincds turns into one
gzipped CSV file per width, build/gmid/DEVICE_wWIDTH_CORNER_VDD_TEMP.csv.gz (for
example build/gmid/pfet_01v8_w5_sf_1v62_m40c.csv.gz). The tables are never
committed.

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
   * - width (um)
     - nfet 0.42, 0.84, 2 and 4, pfet 0.42, 0.84, 4, 5 and 8, nf = 1, for every length
   * - L (um)
     - 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.55, 0.6, 0.7, 0.85, 1, 1.5, 2, 3, 4, 6, 8
   * - VGS
     - 0 to the supply in steps of 30 mV
   * - VDS
     - 60 mV to the supply in steps of 60 mV
   * - VSB
     - 0, 0.3, 0.6, 0.9 and 1.2 V and VDD - 0.3 V (reverse bias), so 1.32, 1.5 or
       1.68 V at the top

That makes 21 conditions per device and width, 42 decks and 189 tables. The
lengths hold every edge of the model's length bins (0.15, 0.18, 0.25, 0.5, 1, 2, 4
and 8 um) and points inside them. VDS starts one step above 0, since the drain
current there is zero. The body-bias axis reaches VDD - 0.3 V because the
bootstrapped switches carry the input common mode up to there, and the sizing
report then has no point taken at a table's edge. The VGS step was 20 mV at first.
At 30 mV the sweeps and files have a third fewer points, and the check below moved
from at most 0.27 % to at most 0.58 %.

Widths
------

The kit's models are binned in width as well as in length. nfet_01v8 has bin edges
at 0.42, 0.52, 0.55, 0.64, 0.84, 1, 1.26, 1.68, 2, 3, 5 and 7 um among others, and
pfet_01v8 at 0.42, 0.55, 0.64, 0.84, 1, 1.26, 1.65, 1.68, 2, 3, 5 and 7 um. A
table therefore holds only devices of its own bin, and even inside a bin the
narrow-width terms of BSIM4 move with W. Two facts show the size of it. A 0.42 um
device carries about a fifth less current per um than a 5 um one at the same bias
(twelve 0.42/4 um units at sf, -40 C with 0.857 V of gate carry 1.78·10^-7 A/um
at 8 mV of VDS, where a 5 um device carries 2.22·10^-7 A/um, one run outside
CI), and a 3 um nfet at L = 0.8 um, ss, -40 C had gm/gds 20 % above the 5 um
device at the same current density.

We chose tables at every unit width that the sizing draws, rather than a sizing
held to a few table widths, because the OTA's units (2/2 mirrors, 4/4 tail and
sources, 5/2 pair, 8/4 PMOS cascodes, 0.42/8 triode devices) were chosen for
matching and layout, and moving them to fit the tables would change the design
for the tool's sake. The widths are listed once, in ``TABLE_WIDTHS_UM`` of
lincds/pdk/sky130.py. The cost is build time (Run time, below), held down because
the models load once per deck rather than once per width.

A lookup is made only at a width that has tables of its own. Any other width is
refused with its model bin named, also where another width's table lies in the
same bin, for example::

   no tables of nfet_01v8 at W = 2.5 um (model bin 2 to 3 um); tables are drawn
   only at 0.42, 0.84, 2, 4 um, and no other width's table stands in

The bias block's cascode diodes (1.335/4 and 2.665/4 um) are sized from the cascode
units by ratio and are not looked up, so they have no tables.

Each file is written gzipped at level 1. As plain text the 189 tables took 3.1 GB,
which is past the size up to which signoff copies every built file into a fault's
copy of the project, and gzipped they take 1.2 GB. Formatting the text costs about
1 s per table and compressing it about 0.25 s.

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

``gmid.load(root, device, corner, vdd, temp, width)`` reads one table and checks its
first line against the condition asked for. ``Table.lookup(l, vds, vsb, gm_id=...)``
then returns the bias point as a dictionary of VGS, every column, the inversion
coefficient IC and the slope factor n. It takes exactly one of gm_id, ic and
id_w. For example, the OTA's input pair at tt, 27 C:

.. code-block:: python

   from lincds import gmid
   pair = gmid.load("build/gmid", "pfet_01v8", "tt", 1.8, 27, 5.0)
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
one or two biases in every table width it looks up the table at tt, 1.80 V, 27 C
and simulates a single transistor of that width there in ngspice, with GMIN taken
out. Most biases lie between the grid points of L, VSB, VDS and VGS. One per device
is in strong inversion at the least length, where the series resistance matters
most, and one nfet bias sits at VSB = 1.4 V, between the two top points of the
body-bias axis. The simulated ID, gm and gds come
from the terminal current, by central differences of 1 mV in VGS and 30 mV in VDS,
and Cgg from the gate current of an AC run at 1 MHz. So none of them passes through
the model's operating-point values that the table is built from. Each figure must
agree within 2 %. The figures below are from that command's run on the tables of
the change that drew a table at every unit width (``make tables-check``, outside CI,
on the same tables as the CI run).

.. list-table::
   :header-rows: 1

   * - Device, W/L and bias
     - ID/W
     - gm/ID
     - gm/gds
     - Cgg/W
     - fT
   * - nfet, 4/3.5 um, VDS = 0.5 V, VSB = 0.2 V, gm/ID = 20
     - +0.10 %
     - -0.23 %
     - -0.25 %
     - +0.02 %
     - -0.19 %
   * - nfet, 2/2.5 um, VDS = 0.5 V, VSB = 0.2 V, gm/ID = 20
     - -0.14 %
     - -0.18 %
     - -0.26 %
     - +0.02 %
     - -0.40 %
   * - nfet, 0.84/0.15 um, VDS = 0.5 V, VSB = 0.1 V, gm/ID = 5
     - -0.06 %
     - +0.07 %
     - -0.25 %
     - +0.01 %
     - -0.11 %
   * - nfet, 0.84/0.15 um, VDS = 0.5 V, VSB = 1.4 V, gm/ID = 10
     - -0.51 %
     - +0.18 %
     - -0.13 %
     - -0.03 %
     - -0.49 %
   * - nfet, 0.42/3.5 um, VDS = 0.5 V, VSB = 0.2 V, gm/ID = 20
     - -0.10 %
     - -0.30 %
     - -0.29 %
     - -0.00 %
     - -0.46 %
   * - pfet, 5/2.5 um, VSD = 0.5 V, VBS = 0.2 V, gm/ID = 15
     - -0.16 %
     - -0.23 %
     - -0.58 %
     - -0.01 %
     - -0.45 %
   * - pfet, 4/3.5 um, VSD = 0.5 V, VBS = 0.2 V, gm/ID = 20
     - +0.05 %
     - +0.12 %
     - -0.01 %
     - +0.21 %
     - -0.09 %
   * - pfet, 8/3.5 um, VSD = 0.5 V, VBS = 0.2 V, gm/ID = 15
     - +0.04 %
     - -0.14 %
     - -0.45 %
     - +0.01 %
     - -0.16 %
   * - pfet, 0.84/0.15 um, VSD = 0.5 V, VBS = 0.1 V, gm/ID = 5
     - +0.11 %
     - -0.16 %
     - -0.28 %
     - +0.02 %
     - -0.09 %
   * - pfet, 0.42/2.5 um, VSD = 0.5 V, VBS = 0.2 V, gm/ID = 15
     - -0.04 %
     - -0.23 %
     - -0.48 %
     - -0.00 %
     - -0.31 %

The errors are the table's value over the simulated one, less 1.

The same command checks weak inversion against the hand figure. At low current
gm/ID approaches 1/(n UT), and n must lie between 1.2 and 1.6. It is taken from the
largest gm/ID of the curve at L = 1, 2, 4 and 8 um, VDS = VDD/2 and VSB = 0, at
tt, 27 C and tt, 125 C, in each device's widest table (nfet 4 um, pfet 8 um). At these lengths the largest gm/ID lies at or near VGS = 0.

.. list-table::
   :header-rows: 1

   * - Device
     - L = 1 um
     - L = 2 um
     - L = 4 um
     - L = 8 um
   * - nfet_01v8, 27 C
     - 1.395
     - 1.442
     - 1.429
     - 1.429
   * - nfet_01v8, 125 C
     - 1.399
     - 1.448
     - 1.436
     - 1.437
   * - pfet_01v8, 27 C
     - 1.269
     - 1.237
     - 1.241
     - 1.216
   * - pfet_01v8, 125 C
     - 1.269
     - 1.238
     - 1.241
     - 1.217

n moves by less than 0.01 between 27 C and 125 C, so the tables' peak gm/ID falls
with UT as it should. The pfet at L = 8 um is the closest to a limit, 0.016 above 1.2.

Accuracy between grid lengths
-----------------------------

``lincds tables-check --survey build/gmid build/gmid/survey`` makes the same
comparison at 14 lengths between the grid points from 0.27 to 7 um, at gm/ID of 8,
15 and 22, with VDS = 0.5 V and VSB = 0.1 V, in each device's widest table. It
prints only and is not run in CI. One run outside CI, on the tables of the change
that drew a table at every unit width, gave 420 figures, 17 of them beyond 2 %,
all in the 8 um pfet table:

.. list-table::
   :header-rows: 1

   * - Figure
     - nfet (4 um), largest error
     - pfet (8 um), largest error
   * - ID/W
     - +1.59 % (0.35 um, gm/ID = 22)
     - +2.92 % (0.27 um, gm/ID = 22)
   * - gm/ID
     - -0.40 % (7 um, gm/ID = 22)
     - -0.80 % (0.27 um, gm/ID = 15)
   * - gm/gds
     - -1.29 % (1.2 um, gm/ID = 15)
     - +18.0 % (5 um, gm/ID = 22)
   * - Cgg/W
     - +0.10 % (0.35 um, gm/ID = 22)
     - +0.30 % (2.5 um, gm/ID = 22)
   * - fT
     - +1.15 % (0.35 um, gm/ID = 22)
     - +2.49 % (0.27 um, gm/ID = 22)

The 8 um pfet's gm/gds in weak inversion falls from about 1370 at L = 4 um to 410
at 5 um and 275 at 6 um (one operating-point probe outside CI at tt, 27 C,
VSG = 0.78 V), which the grid points 4, 6 and 8 um cannot follow. The model is
continuous across the bin edge (1371 at 3.999 um and 4 um), so this is the shape
of the model inside its bin, not a jump between bins. The sizing draws this width
only at L = 4 um, a grid length, so no size depends on it. The case stands in
tests/test_tables_check.py as a strict expected failure and in signoff/pending as
``lincds:miss:table_pfet_w8_between_lengths``. A grid length at 5 um would cost
about 6 % more build time. With one width per device (nfet 5 um, pfet 5 um) an
earlier survey found every figure within 1.74 %, most of the largest errors lying
near the short end of a model bin.

Against the plan's probe
------------------------

The plan lists gate-source voltages of a diode-connected pfet of 20/2 and nfet of
4/4 at 0.25 uA, from an operating-point probe of the kit models. The same current
densities (12.5 nA/um at L = 2 um and 62.5 nA/um at L = 4 um) looked up in each
device's widest table (nfet 4 um, pfet 8 um) at VDS = 0.9 V give the vgs_weak
column of build/gmid/summary.csv:

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet, plan (V)
     - nfet, tables (V)
     - pfet, plan (V)
     - pfet, tables (V)
   * - tt, 27 C
     - 0.550
     - 0.549
     - 0.949
     - 0.945
   * - ss, -40 C
     - 0.618
     - 0.618
     - 1.094
     - 1.091
   * - sf, -40 C
     - 0.574
     - 0.573
     - 1.122
     - 1.119
   * - fs, -40 C
     - 0.630
     - 0.629
     - 1.044
     - 1.040
   * - ff, 125 C
     - 0.463
     - 0.461
     - 0.750
     - 0.745

Both agree within 5 mV. When the pfet was read from a 5 um table it came out 10
to 14 mV lower, and a probe at tt, 27 C (diode-connected, one run outside CI) gave
0.949 V for 20/2 at 0.25 uA and 0.937 V for 5/2 at 62.5 nA, so the width moves
VGS at a fixed current density by about 12 mV here.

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
where this design's input pair and mirrors sit, fs has the slowest nfet (0.629 V
against 0.618 V at ss, 1.62 V, -40 C) and sf the slowest pfet (1.119 V against
1.091 V at ss, 1.62 V, -40 C). ff is not the fastest either: in weak inversion its
pfet needs 28 mV more than fs, and at 125 C fs gives the 8 um pfet the most drive.
Worst cases must therefore be found at every corner.

Plots
-----

``lincds tables`` also draws build/gmid/nfet_01v8.png and build/gmid/pfet_01v8.png.
Each shows the device's widest table, gm/ID against ID/W and gm/gds against gm/ID at L = 0.15, 1 and 4 um and
VDS = 0.6 V, at the five corners and both temperature ends at 1.62 V, with tt at
27 C for reference. The corners nearly coincide at 1 and 4 um in gm/ID against
ID/W, because there the kit's corners mostly shift the threshold.

Run time
--------

We timed the build from an empty folder with the process held to two cores
(``taskset -c 0,1 .venv/bin/python -m lincds tables``), so that it ran two
workers as on a 2-core machine, with nothing else running. The 42 decks and 189
tables of the change that drew a table at every unit width took 430 s, and 437 s
with the plots. An nfet deck (four widths) took 15 to 21 s and a pfet deck (five
widths) 19 to 30 s, against 5 to 10 s for a deck of one width before. A profile of one pfet deck at 1.98 V
(outside CI) gave 26 s to ngspice and 7.6 s to writing its five tables line by
line into gzip. The tables are now formatted in one piece and compressed at once,
about 1.2 s each. That leaves about 2.5 minutes of the
10-minute budget. The earlier build of 42 tables at one width took 175 s on the
same terms.
