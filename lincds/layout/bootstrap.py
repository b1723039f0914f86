"""Floorplan of the bootstrapped switch, bootstrap_switch."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from lincds import pdk
from lincds.layout import magic, place

NAME = "bootstrap_switch"
SIZES_CELL = "bootstrap"
PORTS = ["VDD", "VSS", "IN", "OUT", "CK"]

# device: (sizes group, drain, gate, source); the bulk is the net of the device's ring
DEVICES = {
    "MPI": ("inverter_p", "CK1", "CK", "VDD"),
    "MNI": ("inverter_n", "CK1", "CK", "VSS"),
    "MPJ": ("inverter_p", "CK2", "CK1", "VDD"),
    "MNJ": ("inverter_n", "CK2", "CK1", "VSS"),
    "MPK": ("inverter_p", "CKB", "CK2", "VDD"),
    "MNK": ("inverter_n", "CKB", "CK2", "VSS"),
    "MPD": ("delay_p", "CKD", "CKB", "VDD"),
    "MND": ("delay_n", "CKD", "CKB", "VSS"),
    "MPE": ("delay_p", "CKDB", "CKD", "VDD"),
    "MNE": ("delay_n", "CKDB", "CKD", "VSS"),
    "MPF": ("delay_p", "CKE", "CKDB", "VDD"),
    "MNF": ("delay_n", "CKE", "CKDB", "VSS"),
    "MPG": ("delay_p", "CKEB", "CKE", "VDD"),
    "MNG": ("delay_n", "CKEB", "CKE", "VSS"),
    "MS": ("main", "OUT", "G", "IN"),
    "MD": ("dummy", "OUT", "P", "OUT"),
    "MN1": ("reset", "BOT", "CKEB", "R"),
    "MN10": ("reset_series", "R", "CKB", "VSS"),
    "MN2": ("track", "Y", "G", "BOT"),
    "MN3": ("hold", "P", "G", "BOT"),
    "MN4": ("kick", "P", "CKD", "BOT"),
    "MN8": ("pulldown_cascode", "G", "VDD", "X"),
    "MN9": ("pulldown", "X", "CKB", "VSS"),
    "MP5": ("pulldown_hold", "X", "CKB", "VDD"),
    "MP1": ("charge", "VDD", "G", "TOP"),
    "MP2": ("pass", "G", "P", "TOP"),
    "MP3": ("block", "P", "CKD", "VDD"),
    "MN6": ("input_n", "IN", "CKD", "Y"),
    "MP4": ("input_p", "IN", "CKDB", "Y"),
    "MN7": ("input_reset", "Y", "CKDB", "VSS"),
}

# the boost capacitor: (name, sizes group, top plate, bottom plate)
BOOST = ("CB", "boost", "TOP", "BOT")

# Groups from the bottom up: (name, ring, ring nets other than the rails, rows).
# A deep n-well keeps 4.5 um from every other n-well, so each isolated group has a
# substrate group above it, between it and the next well.
GROUPS = [
    ("bootstrap_cascode", "isolated", {"ptap": "X"}, [["MN8"]]),
    ("bootstrap_nmos_low", "ptap", {}, [["MNG", "MN1"], ["MNI", "MNJ"], ["MNK"]]),
    ("bootstrap_isolated", "isolated", {"ptap": "BOT"}, [["MN2", "MN3"], ["MN4"]]),
    ("bootstrap_nmos", "ptap", {}, [["MS", "MD"], ["MN10", "MND", "MN9"], ["MNE", "MN6", "MNF", "MN7"]]),
    ("bootstrap_pmos", "ntap", {}, [["MPI", "MPJ"], ["MPK", "MPD", "MP5"], ["MPE", "MPF", "MP4"], ["MPG", "MP3"]]),
    ("bootstrap_boost", "ntap", {"ntap": "TOP"}, [["MP1", "MP2"]]),
]
POLARITY = {"ptap": "n", "isolated": "n", "ntap": "p"}

# OUT and IN run beside quiet wires only. Next to the wires of G, P or the clocks OUT
# picked up their swing at the opening edge (2.3 fC into 2 pF against 0.4 fC allowed),
# and IN, which the OTA output drives, passed what it picked up to OUT before MS was
# off: 3 fF from IN to the G trunk alone gave -3 fC. Y and BOT join IN through the
# transmission gate and MN2 until G is down, so their trunks sit next to quiet ones
# too, and CKEB moves only after that.
FIRST_TRUNKS = ("OUT", "VSS", "IN", "VDD", "Y", "CKEB", "BOT", "TOP")
SHIELDS = {"OUT": "VSS", "IN": "VSS", "Y": "VSS"}

CAP_CLEARANCE = 2.0     # other met3 to a plate, above the 1.34 um of capm.11
CAP_GAP = 1.2           # between the plates of stacked units
CAP_TRUNK_GAP = 1.0     # plates to the first trunk
CAP_STRAP = 0.8
TOP_BAR = 1.0
VIA3 = 0.2


@dataclass
class CapacitorGeometry:
    """A MIM unit: its bounding box, bottom plate (met3) and top plate (met4), in um."""
    cell: str
    bbox: tuple
    bottom: tuple
    top: tuple


def read_capacitor(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    dbu = layout.dbu
    met3 = layout.find_layer(*place.L["met3"])
    met4 = layout.find_layer(*place.L["met4"])
    if met3 is None or met4 is None:
        raise place.PlacementError(f"{path}: a MIM unit needs met3 and met4")
    plates = [shape.bbox().to_dtype(dbu) for shape in cell.shapes(met4).each()]
    if not plates:
        raise place.PlacementError(f"{path}: no top plate on met4")
    bottom = cell.bbox(met3).to_dtype(dbu)
    top = max(plates, key=lambda box: box.area())
    bbox = cell.bbox().to_dtype(dbu)

    def corners(box):
        return (box.left, box.bottom, box.right, box.top)

    return CapacitorGeometry(cell.name, corners(bbox), corners(bottom), corners(top))


def group(sizes, device):
    groups = sizes["cells"].get(SIZES_CELL)
    if not groups:
        raise place.PlacementError(f"the sizes file has no [{SIZES_CELL}.*] groups")
    capacitor = device == BOOST[0]
    name = BOOST[1] if capacitor else DEVICES[device][0]
    found = groups.get(name)
    if found is None:
        raise place.PlacementError(f"{SIZES_CELL}.{name}: no such group in the sizes file (needed by {device})")
    if pdk.load(sizes["kit"]).is_capacitor(found["device"]) != capacitor:
        wanted = "a capacitor" if capacitor else "a transistor"
        raise place.PlacementError(f"{SIZES_CELL}.{name}: {device} needs {wanted}, the group holds "
                                   f"{found['device']}")
    return found


def cell_of(sizes, device):
    found = group(sizes, device)
    return magic.unit_cell_name(found["device"], found["w"], found["l"])


def unit_cells(sizes):
    shapes = []
    for device in list(DEVICES) + [BOOST[0]]:
        found = group(sizes, device)
        shapes.append((found["device"], found["w"], found["l"]))
    return shapes


def groups(sizes):
    kit = pdk.load(sizes["kit"])
    out = []
    for name, ring, nets, rows in GROUPS:
        placed = []
        for devices in rows:
            units = []
            for device in devices:
                found = group(sizes, device)
                if kit.DEVICES[found["device"]]["polarity"] != POLARITY[ring]:
                    raise place.PlacementError(f"{SIZES_CELL}.{DEVICES[device][0]}: {device} in the {ring} "
                                               f"ring of {name} cannot be a {found['device']}")
                _, drain, gate, source = DEVICES[device]
                units += [place.Unit(device, cell_of(sizes, device), {"d": drain, "g": gate, "s": source})
                          for _ in range(found["units"])]
            placed.append(place.Row(units))
        out.append(place.Group(name, ring, placed, nets=dict(nets), shields=dict(SHIELDS)))
    return out


def _via(layer, lower, upper, x, y, lower_grow, upper_grow, size):
    half = size / 2
    return [(layer, (x - half, y - half, x + half, y + half)),
            (lower, (x - half - lower_grow, y - half - lower_grow, x + half + lower_grow, y + half + lower_grow)),
            (upper, (x - half - upper_grow, y - half - upper_grow, x + half + upper_grow, y + half + upper_grow))]


def via2(x, y):
    return _via("via2", "met2", "met3", x, y, 0.085, 0.065, place.VIA2)


def via3(x, y):
    return _via("via3", "met3", "met4", x, y, 0.09, 0.065, VIA3)


def trunk_top(plan, net):
    ys = [tracks[net] for tracks in plan.channels if net in tracks] + \
         [y for tap, _, y in plan.ring_taps if tap == net]
    if not ys:
        raise place.PlacementError(f"{net} has no trunk to join the capacitor to")
    return max(ys)


def add_capacitor(plan, geometry, units, top_net, bottom_net):
    """Stack the MIM units above the groups, next to the trunks, and strap their plates to them.

    Each bottom plate runs on met3 to its net's trunk. The top plates share a met4 bar
    that leaves above the stack and comes down onto the other trunk.
    """
    _, bottom, right, top = geometry.bbox
    pitch = top - bottom + CAP_GAP
    x = place.snap(plan.trunk_x0 - CAP_TRUNK_GAP - right)
    ys = [place.snap(plan.top + CAP_CLEARANCE - bottom + index * pitch) for index in range(units)]
    bottom_trunk, top_trunk = plan.trunks[bottom_net], plan.trunks[top_net]
    half = CAP_STRAP / 2

    # bottom plates
    for y in ys:
        plan.blocks.append((geometry.cell, x, y))
        strap = place.snap(y + (geometry.bottom[1] + geometry.bottom[3]) / 2)
        plan.wires.append(("met3", (x + geometry.bottom[2] - CAP_STRAP, strap - half,
                                    bottom_trunk + half, strap + half)))
        plan.wires += via2(bottom_trunk, strap)
    plan.wires.append(("met2", (bottom_trunk - place.TRUNK_WIDTH / 2, trunk_top(plan, bottom_net),
                                bottom_trunk + place.TRUNK_WIDTH / 2, strap + place.LANDING)))

    # top plates
    rise = place.snap(ys[-1] + top + CAP_CLEARANCE)
    bar = x + geometry.top[2]
    plan.wires.append(("met4", (bar - TOP_BAR, ys[0] + geometry.top[1], bar, rise + half)))
    plan.wires.append(("met4", (bar - TOP_BAR, rise - half, top_trunk + half, rise + half)))
    plan.wires += via3(top_trunk, rise) + via2(top_trunk, rise)
    plan.wires.append(("met3", (top_trunk - half, rise - half, top_trunk + half, rise + half)))
    plan.wires.append(("met2", (top_trunk - place.TRUNK_WIDTH / 2, trunk_top(plan, top_net),
                                top_trunk + place.TRUNK_WIDTH / 2, rise + place.LANDING)))
    return plan


def floorplan(sizes, device_dir):
    kit = pdk.load(sizes["kit"])
    geometries = {}
    capacitors = {}
    for device, w, l in unit_cells(sizes):
        cell = magic.unit_cell_name(device, w, l)
        if cell in geometries or cell in capacitors:
            continue
        path = Path(device_dir) / f"{cell}.gds"
        if not path.is_file():
            raise place.PlacementError(f"{path}: unit cell not drawn (run the devices step)")
        if kit.is_capacitor(device):
            capacitors[cell] = read_capacitor(path)
        else:
            geometries[cell] = place.read_unit(path)
    plan = place.Floorplan(geometries).place(groups(sizes), FIRST_TRUNKS)
    name, _, top_net, bottom_net = BOOST
    return add_capacitor(plan, capacitors[cell_of(sizes, name)], group(sizes, name)["units"], top_net, bottom_net)


# Well junctions that extraction does not report: net -> (well, guard ring of the well).
# The n-well at TOP meets the substrate, and each isolated p-well meets its deep n-well,
# which sits at VDD.
WELLS = {
    "TOP": ("nwell", "lincds_ring_ntap_bootstrap_boost"),
    "BOT": ("pwell", "lincds_ring_ptap_bootstrap_isolated"),
    "X": ("pwell", "lincds_ring_ptap_bootstrap_cascode"),
}


def well_junctions(path, wells=WELLS):
    """Area (um^2) and perimeter (um) of each well of WELLS, from the drawn GDS: the n-well
    shapes that touch the well's guard ring, or the deep n-well less the n-well (the
    isolated p-well) inside its ring."""
    path = Path(path)
    if not path.is_file():
        raise place.PlacementError(f"{path}: no layout to take the wells from")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise place.PlacementError(f"{path}: {error}") from None
    top = layout.top_cells()
    if len(top) != 1:
        raise place.PlacementError(f"{path}: expected one top cell, found {len(top)}")
    top = top[0]

    def region(name):
        index = layout.find_layer(*place.L[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    nwell, dnwell = region("nwell"), region("dnwell")
    pwell = (dnwell - nwell).merged()
    out = {}
    for net, (kind, ring) in wells.items():
        boxes = [instance.dbbox() for instance in top.each_inst() if instance.cell.name == ring]
        if len(boxes) != 1:
            raise place.PlacementError(f"{path}: {net} needs one guard ring {ring}, found {len(boxes)}")
        probe = db.Region(boxes[0].to_itype(layout.dbu))
        shapes = (nwell if kind == "nwell" else pwell).interacting(probe)
        if shapes.is_empty():
            raise place.PlacementError(f"{path}: no {kind} at the guard ring {ring} of {net}")
        dbu = layout.dbu
        out[net] = (shapes.area() * dbu * dbu, shapes.perimeter() * dbu)
    return out


def wells_tcl(junctions):
    lines = ["# generated by lincds from the drawn wells of bootstrap_switch; do not edit"]
    for net, (area, perimeter) in junctions.items():
        lines.append(f"set ::bootstrap_well_{net.lower()}_area {area:.4g}")
        lines.append(f"set ::bootstrap_well_{net.lower()}_perimeter {perimeter:.4g}")
    return "\n".join(lines) + "\n"
