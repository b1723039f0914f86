Layout of the bootstrapped switch
=================================

The cell bootstrap_switch holds the bootstrapped sampling switch of
doc/switch.rst: the main switch MS with its dummy MD on OUT, the boost capacitor
CB, the devices that charge CB between VDD and VSS while CK is low and put it
between IN and the gate node G while CK is high, the cascoded pull-down MN8 and
MN9 that takes G to VSS first when the switch opens, and the chain of seven
inverters that CK drives. The boosted nodes G and TOP reach about twice VDD.
MP1 and MP2 therefore sit in an n-well at TOP, MN2 to MN4 in an isolated p-well
at BOT and MN8 in a second isolated p-well at X, which keeps their junctions and
gates within VDD once the nodes have settled (the edges are covered in
doc/switch.rst, Limits).

The cell is built by the same generator as the OTA and the bias block
(doc/ota.rst, Layout, and lincds/layout/bootstrap.py). Magic's sky130A generators
draw one unit cell for each size in the [bootstrap.*] groups of the sizes file and
one guard ring for each device group, and klayout.db places and wires the units.
The sizes are read from the sizes file only, so the cell follows the sizing. A
group with ``units`` above 1 gets that many units side by side in its row, and the
capacitor that many MIM units stacked above each other.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - supply
   * - IN
     - input, the source of MS
   * - OUT
     - sampled output, the drain of MS and both terminals of MD
   * - CK
     - clock, the switch is on while CK is high

Every port is labelled on met2 at the top of its trunk. The internal nets also
get a trunk each, so it helps to know what they carry when reading the trunk
order below.

.. list-table::
   :header-rows: 1

   * - Net
     - Made by
     - Gates it drives
   * - CK1, CK2, CKB
     - MPI and MNI from CK, MPJ and MNJ, MPK and MNK
     - the next inverter, and CKB also MN9, MP5 and MN10
   * - CKD, CKDB, CKE, CKEB
     - the delay inverters MPD and MND, MPE and MNE, MPF and MNF, MPG and MNG
     - the next inverter, MN6, MP3 and MN4 (CKD), MP4 and MN7 (CKDB), MN1
       (CKEB)
   * - G
     - the boosted gate
     - MS, MN2, MN3 and MP1
   * - P
     - the gate of MP2, between MP3, MN3 and MN4
     - MP2 and MD
   * - TOP, BOT
     - the plates of CB
     -
   * - X
     - the node between MN8 and MN9, held at VDD by MP5 while the switch is on
     -
   * - Y
     - the node between the transmission gate (MN6, MP4) and MN2
     -
   * - R
     - the node between MN1 and MN10
     -

Device groups and wells
-----------------------

Each group has its own ring, and the ring is the bulk of the devices inside it. The
groups are stacked from the bottom up in this order:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices (rows)
     - Ring and net
   * - bootstrap_cascode
     - MN8
     - p-tap to X inside a deep n-well, whose n-well ring is tied to VDD
   * - bootstrap_nmos_low
     - MNG and MN1, then MNI and MNJ, then MNK
     - p-tap to VSS
   * - bootstrap_isolated
     - MN2 and MN3, then MN4
     - p-tap to BOT inside a deep n-well, whose n-well ring is tied to VDD
   * - bootstrap_nmos
     - MS and MD, then MN10, MND and MN9, then MNE, MN6, MNF and MN7
     - p-tap to VSS
   * - bootstrap_pmos
     - MPI and MPJ, then MPK, MPD and MP5, then MPE, MPF and MP4, then MPG
       and MP3
     - n-tap to VDD
   * - bootstrap_boost
     - MP1 and MP2
     - n-tap to TOP, in an n-well of its own

The two isolated groups are drawn the same way. The deep n-well and its n-well
ring with n-taps come from the kit's ``sky130::deep_nwell_draw``, which leaves the
n-tap on li only, so we add mcon and met1 on its left and right sides as the
other rings have. The deep n-well ring is placed 1.6 um outside the p-tap ring
(the ring step of the double rings), which leaves the p-tap 0.455 um from the
inner edge of the n-well ring.

A deep n-well must keep 4.5 um from every other n-well (nwell.7), and that
includes the n-well ring of the other deep n-well. Each isolated group therefore
has a substrate group above it, between it and the next well. bootstrap_nmos_low
separates the X and BOT wells, and bootstrap_nmos separates the BOT well from
the VDD n-well of bootstrap_pmos. In the GDS of this build the two deep n-wells
are 27.68 um apart, each is 27.28 um from the n-well ring of the other, and the
BOT deep n-well is 41.4 um from the VDD n-well. The TOP n-well of MP1 and MP2 is
7.07 um from the VDD n-well.

The rows have no dummies at their ends. These devices are not matched, and a
dummy tied to TOP, G, BOT or X would only load the nodes that the switch lifts
or pulls down.

Well junctions
~~~~~~~~~~~~~~

Extraction does not report the junctions of the wells that sit at a switched
node. These are the n-well at TOP to the substrate and each isolated p-well to
its deep n-well at VDD. ``lincds wells`` measures them from the GDS
(``well_junctions`` in lincds/layout/bootstrap.py) and writes
build/layout/bootstrap_switch.wells.tcl, which the switch bench reads
(xschem/bootstrap_switch_tb.sch). The TOP well is the n-well that touches the
ring of bootstrap_boost, and each p-well is its deep n-well less the n-well
inside its ring. With the present sizes the file holds:

.. list-table::
   :header-rows: 1

   * - Net
     - Well
     - Area (um²)
     - Perimeter (um)
   * - TOP
     - n-well of bootstrap_boost
     - 23.52
     - 19.78
   * - BOT
     - isolated p-well of bootstrap_isolated
     - 107
     - 41.4
   * - X
     - isolated p-well of bootstrap_cascode
     - 16.25
     - 16.2

The bench gives each copy of the switch the leakage and capacitance that the
kit's diode models give for these wells at their reverse bias, because the
models themselves stop the transient (doc/switch.rst,
``lincds:miss:well_diode_transient``).

Boost capacitor
---------------

CB is one cap_mim_m3_1 drawn by ``sky130::sky130_fd_pr__cap_mim_m3_1_draw`` with
the w and l of [bootstrap.boost], placed above the groups with its right edge
1 um short of the first trunk. Other met3 keeps 2 um from its bottom plate, which
is more than the 1.34 um of capm.11. The top plate (met4) is TOP and the bottom
plate (met3) is BOT, because BOT is the driven node and its larger parasitic
capacitance then does not load TOP. The bottom plate runs on met3 to the BOT
trunk. The top plate leaves on a met4 bar above the capacitor and comes down
through via3 and via2 onto the TOP trunk, and both trunks are extended upwards on
met2 to meet them. Stacked units share the met4 bar, and each has its own met3
strap.

Magic extracts the MIM with the top plate as its first terminal, and netgen
compares it with the schematic's ``XCB TOP BOT`` pin by pin. A schematic with the
plates exchanged fails LVS.

Trunks and shields
------------------

The tracks of every channel run right to one met2 trunk per net, 0.8 um apart,
beside the rings (lincds/layout/place.py). The nets of ``FIRST_TRUNKS`` take the
trunks nearest the rings in their given order, and the others follow in the
order the generator meets them. In this build the trunks run from the rings
outwards as follows:

.. list-table::
   :header-rows: 1

   * - Trunks
     - Nets
   * - 1 to 4
     - OUT, VSS, IN, VDD
   * - 5 to 8
     - Y, CKEB, BOT, TOP
   * - 9 to 19
     - G, X, CKE, R, CK1, CK, CK2, CKB, P, CKD, CKDB

Every track of OUT, IN and Y also runs between two VSS shield tracks. A shield
is as long as the track it guards and runs on to the VSS trunk (``shielded`` in
lincds/layout/place.py).

OUT carries the held sample, so every wire beside it couples the swing of its
neighbour into the hold capacitor as the switch opens. In the first layout the
OUT trunk ran next to the CK, G and P trunks and its tracks next to G and P, and
the switch bench gave -2.3 fC into 2 pF at the opening edge, ten times what the
schematic gave. Since then the OUT trunk is the first beside the rings, with the
VSS trunk next to it, and the wiring from OUT to G and P fell from 1.08 and
1.27 fF to 0.27 and 0.51 fF.

IN needs the same care, because in the IA it is driven by the OTA output and not
by a stiff source. Charge that the opening edge couples onto IN reaches OUT
through MS before MS is off. On an extracted cell with the IN trunk next to the G
trunk, 3 fF between them gave -3 fC at the opening edge from a model of the OTA
output. With IN between the VSS and VDD trunks and its tracks between VSS
shields, the wiring from IN to G is 0.17 fF in the extracted netlist of
``signoff run signoff/ia.toml``.

BOT stays joined to IN through MN2 and the transmission gate until G is down,
and Y through the gate until CKD and CKDB open it, so their trunks also sit next
to quiet ones. CKEB, which lies between them, moves only after G has fallen.

Results
-------

With the sizes of design/ia.sizes.toml in this change (every group at one unit,
CB 15.53 by 15.53 um), ``signoff run signoff/ia.toml`` (in CI, here with
``--only drc,lvs,pex``) passes drc, lvs and pex for bootstrap_switch against the
netlist of xschem/bootstrap_switch.sch. LVS matches 31 devices and 5 ports. The
area and the total wiring are that run's figures bootstrap_switch.area_um2 and
bootstrap_switch.wiring_fF. The last column is summed from its extracted netlist
(build/signoff/ia/netlists/bootstrap_switch.spice), with the wiring between G and
TOP counted once.

.. list-table::
   :header-rows: 1

   * - Area (um²)
     - Wiring in total (fF)
     - Wiring from G and TOP to other nets than BOT (fF)
   * - 5017
     - 397
     - 39

In the GDS of this build the cell is 32.99 um wide and 152.08 um tall. It grew
from 2186 um² with the change, because it now has six groups with a track
channel above and below each of their rows, 19 trunks, and the shield tracks.
The capacitor still sits above the groups, so the cell stays tall.
