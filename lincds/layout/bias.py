"""Floorplans of the bias block: bias_core, bias_startup and the top cell bias."""

from pathlib import Path

import klayout.db as db

from lincds import pdk, sizing
from lincds.layout import magic, place

# device: (sizes group, drain, gate, source)
CORE_DEVICES = {
    "MP1": ("sources", "VBP", "VBP", "VDD"),
    "MP2": ("sources", "VBN", "VBP", "VDD"),
    "MP3": ("sources", "VREFI", "VBP", "VDD"),
    "MP4": ("sources", "VTRI", "VBP", "VDD"),
    "MP5": ("sources", "VBNC", "VBP", "VDD"),
    "MN1": ("reference", "VBN", "VBN", "VSS"),
    "MN2": ("reference_wide", "VBP", "VBN", "RS"),
    "MN3": ("sink", "VBPC", "VBN", "VSS"),
    "MT": ("vtri_diode", "TD", "TD", "VSS"),
    "MC": ("ncascode_diode", "VBNC", "VBNC", "NS"),
    "MPC": ("pcascode_diode", "VBPC", "VBPC", "PS"),
}

# resistor: (sizes group, one end, the other end)
CORE_RESISTORS = {
    "RREF": ("resistor", "RS", "VSS"),
    "RVREFI": ("vrefi_resistor", "VREFI", "VSS"),
    "RTRI": ("vtri_resistor", "VTRI", "TD"),
    "RN": ("ncascode_resistor", "NS", "VSS"),
    "RP": ("pcascode_resistor", "VDD", "PS"),
}

# the pull-up is a stack from VDD (MU1) to SU
PULLUP = [f"MU{index}" for index in range(1, sizing.STARTUP_PULLUP_SERIES + 1)]
STARTUP_DEVICES = {
    "MS": ("sense", "SU", "VBN", "VSS"),
    **{name: ("pullup", "SU" if index == len(PULLUP) else f"PU{index}", "VSS",
              "VDD" if index == 1 else f"PU{index - 1}")
       for index, name in enumerate(PULLUP, 1)},
    "MI": ("injector", "VBP", "SU", "VSS"),
}

CORE_PORTS = ["VDD", "VSS", "VBN", "VBP", "VBNC", "VBPC", "VREFI", "VTRI"]
STARTUP_PORTS = ["VDD", "VSS", "VBN", "VBP"]
PORTS = ["VDD", "VSS", "VBP", "VBNC", "VBPC", "VREFI", "VTRI"]
JOINED = ["VDD", "VSS", "VBP", "VBN"]

SIZES_CELL = "bias"
CELL_GAP = 4.0
BAR_PITCH = 0.8
BAR_WIDTH = 0.4
BAR_CLEARANCE = 1.5
BAR_MIN_LENGTH = 2.0


class Cell:
    def __init__(self, name, ports, devices, resistors, arrange):
        self.name = name
        self.ports = ports
        self.devices = devices
        self.resistors = resistors
        self.arrange = arrange

    def _groups(self, sizes):
        groups = sizes["cells"].get(SIZES_CELL)
        if not groups:
            raise place.PlacementError(f"the sizes file has no [{SIZES_CELL}.*] groups")
        return groups

    def group(self, sizes, device):
        table = self.devices if device in self.devices else self.resistors
        name = table[device][0]
        group = self._groups(sizes).get(name)
        if group is None:
            raise place.PlacementError(f"{SIZES_CELL}.{name}: no such group in the sizes file (needed by {device})")
        resistor = pdk.load(sizes["kit"]).is_resistor(group["device"])
        if resistor != (device in self.resistors):
            wanted = "a resistor" if device in self.resistors else "a transistor"
            raise place.PlacementError(f"{SIZES_CELL}.{name}: {device} needs {wanted}, the group holds "
                                       f"{group['device']}")
        return group

    def units(self, sizes, device):
        """Units of one device. A group shared by several devices gives each of them one unit."""
        name = self.devices[device][0]
        sharing = [other for other, spec in self.devices.items() if spec[0] == name]
        group = self.group(sizes, device)
        if len(sharing) == 1:
            return group["units"]
        if group["units"] != len(sharing):
            raise place.PlacementError(f"{SIZES_CELL}.{name}: expected {len(sharing)} units, one for each of "
                                       f"{' '.join(sharing)}, got {group['units']}")
        return 1

    def cell_of(self, sizes, device):
        group = self.group(sizes, device)
        return magic.unit_cell_name(group["device"], group["w"], group["l"])

    def unit_cells(self, sizes):
        shapes = []
        for device in list(self.devices) + list(self.resistors):
            group = self.group(sizes, device)
            shapes.append((group["device"], group["w"], group["l"]))
        return shapes

    def groups(self, sizes):
        return self.arrange(self, sizes)

    def floorplan(self, sizes, device_dir):
        kit = pdk.load(sizes["kit"])
        geometries = {}
        for device, w, l in self.unit_cells(sizes):
            cell = magic.unit_cell_name(device, w, l)
            if cell in geometries:
                continue
            path = Path(device_dir) / f"{cell}.gds"
            if not path.is_file():
                raise place.PlacementError(f"{path}: unit cell not drawn (run the devices step)")
            geometries[cell] = place.read_cell(path, kit.is_resistor(device))
        return place.Floorplan(geometries).place(self.groups(sizes))


# rows and rings

def _polarity(cell, sizes, names):
    kit = pdk.load(sizes["kit"])
    kinds = {kit.DEVICES[cell.group(sizes, name)["device"]]["polarity"] for name in names}
    if len(kinds) != 1:
        raise place.PlacementError(f"one ring cannot hold both nfets and pfets ({' '.join(names)})")
    return ("ptap", "VSS") if kinds.pop() == "n" else ("ntap", "VDD")


def _mos_rows(cell, sizes, sequence, rail):
    """Rows of units in the order given, one row for each unit size, with a dummy at both ends."""
    by_shape = {}
    for name in sequence:
        by_shape.setdefault(cell.cell_of(sizes, name), []).append(name)
    rows = []
    for unit_cell, names in by_shape.items():
        dummy = {"d": rail, "g": rail, "s": rail}
        units = [place.Unit("dummy", unit_cell, dict(dummy))]
        for name in names:
            _, drain, gate, source = cell.devices[name]
            units.append(place.Unit(name, unit_cell, {"d": drain, "g": gate, "s": source}))
        units.append(place.Unit("dummy", unit_cell, dict(dummy)))
        rows.append(place.Row(units))
    return rows


def mos_group(cell, sizes, name, sequence):
    ring, rail = _polarity(cell, sizes, sorted(set(sequence)))
    return place.Group(name, ring, _mos_rows(cell, sizes, sequence, rail))


def chain(name, unit_cell, count, first, second):
    """Segments of one resistor in series, joined alternately at the top and the bottom."""
    if count < 1:
        raise place.PlacementError(f"{name}: a chain needs at least one segment")
    units = []
    for index in range(count):
        nets, joined = {}, []
        for end, partner in (("top", index + 1 if index % 2 == 0 else index - 1),
                             ("bottom", index - 1 if index % 2 == 0 else index + 1)):
            if 0 <= partner < count:
                nets[end] = f"{name}_{min(index, partner)}"
                joined.append(end)
            else:
                nets[end] = first if partner < 0 else second
        units.append(place.Unit(name, unit_cell, nets, joined=tuple(joined)))
    return units


def resistor_group(cell, sizes, name, rows):
    out = []
    for names in rows:
        units = []
        for resistor in names:
            group = cell.group(sizes, resistor)
            _, first, second = cell.resistors[resistor]
            units += chain(resistor, cell.cell_of(sizes, resistor), group["units"], first, second)
        dummy = {"top": "VSS", "bottom": "VSS"}
        units = [place.Unit("dummy", units[0].cell, dict(dummy))] + units + \
                [place.Unit("dummy", units[-1].cell, dict(dummy))]
        out.append(place.Row(units))
    return place.Group(name, "ptap", out)


def _core(cell, sizes):
    def repeat(name):
        return [name] * cell.units(sizes, name)

    wide = repeat("MN2")
    half = len(wide) // 2
    reference = wide[:half] + repeat("MN1") + wide[half:] + repeat("MN3")
    sources = [name for name in ("MP1", "MP2", "MP3", "MP4", "MP5") for _ in range(cell.units(sizes, name))]
    return [
        resistor_group(cell, sizes, "core_resistors", [["RREF", "RVREFI", "RN"], ["RTRI", "RP"]]),
        mos_group(cell, sizes, "core_reference", reference),
        mos_group(cell, sizes, "core_diodes", repeat("MT") + repeat("MC")),
        mos_group(cell, sizes, "core_pcascode", repeat("MPC")),
        mos_group(cell, sizes, "core_sources", sources),
    ]


def _startup(cell, sizes):
    def repeat(name):
        return [name] * cell.units(sizes, name)

    return [
        mos_group(cell, sizes, "startup_sense", repeat("MS") + repeat("MI")),
        mos_group(cell, sizes, "startup_pullup", [name for name in PULLUP for _ in range(cell.units(sizes, name))]),
    ]


CORE = Cell("bias_core", CORE_PORTS, CORE_DEVICES, CORE_RESISTORS, _core)
STARTUP = Cell("bias_startup", STARTUP_PORTS, STARTUP_DEVICES, {}, _startup)


# top cell

def port_trunks(layout, cell):
    """Port name -> met2 box (um) under its label in the cell's own shapes."""
    dbu = layout.dbu
    label = layout.find_layer(*place.L["met2_label"])
    met2 = layout.find_layer(*place.L["met2"])
    boxes = [shape.bbox().to_dtype(dbu) for shape in cell.shapes(met2).each()] if met2 is not None else []
    trunks = {}
    if label is None:
        return trunks
    for shape in cell.shapes(label).each():
        if not shape.is_text():
            continue
        point = db.DPoint(shape.text_dpos.x, shape.text_dpos.y)
        under = [box for box in boxes if box.contains(point)]
        if not under:
            raise place.PlacementError(f"{cell.name}: label {shape.text_string} is not on met2")
        trunks[shape.text_string] = max(under, key=lambda box: box.height())
    return trunks


def join(core_path, startup_path, path, name="bias"):
    """The bias top cell: bias_core with bias_startup to its right, tops aligned, joined above both."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(core_path))
    # both files carry the same unit and ring cells, which are kept once
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    layout.read(str(startup_path), options)
    parts = []
    for cell_name in (CORE.name, STARTUP.name):
        cell = layout.cell(cell_name)
        if cell is None:
            raise place.PlacementError(f"cell {cell_name} is missing from {core_path} and {startup_path}")
        parts.append(cell)
    core, startup = parts

    top = layout.create_cell(name)
    drawer = place.Drawer(layout, top)
    core_box = core.dbbox()
    startup_box = startup.dbbox()
    offsets = [db.DVector(0, 0),
               db.DVector(place.snap(core_box.right + CELL_GAP - startup_box.left),
                          place.snap(core_box.top - startup_box.top))]
    for cell, offset in zip(parts, offsets):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))

    trunks = {}
    for cell, offset in zip(parts, offsets):
        for net, box in port_trunks(layout, cell).items():
            trunks.setdefault(net, []).append(box.moved(offset))
    for net in JOINED:
        if len(trunks.get(net, [])) != 2:
            raise place.PlacementError(f"{net} must be a port of both {CORE.name} and {STARTUP.name}")
    missing = [port for port in PORTS if port not in trunks]
    if missing:
        raise place.PlacementError(f"ports with no trunk below: {', '.join(missing)}")

    # one met3 bar for each net above both cells, met2 from every trunk up to it
    ceiling = max(core_box.top + offsets[0].y, startup_box.top + offsets[1].y) + BAR_CLEARANCE
    nets = JOINED + [port for port in PORTS if port not in JOINED]
    for index, net in enumerate(nets):
        y = place.snap(ceiling + BAR_PITCH * index)
        xs = []
        for box in trunks[net]:
            x = place.snap(box.center().x)
            drawer.box("met2", box.left, box.top - 0.3, box.right, y + place.LANDING)
            drawer.via2(x, y)
            xs.append(x)
        low, high = min(xs) - BAR_WIDTH / 2, max(xs) + BAR_WIDTH / 2
        if high - low < BAR_MIN_LENGTH:
            low = high - BAR_MIN_LENGTH
        drawer.box("met3", low, y - BAR_WIDTH / 2, high, y + BAR_WIDTH / 2)
        if net in PORTS:
            drawer.label("met3_label", net, low + 0.3, y)
            drawer.box("met3_pin", low, y - BAR_WIDTH / 2, low + 0.6, y + BAR_WIDTH / 2)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout
