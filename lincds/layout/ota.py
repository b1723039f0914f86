"""Floorplan of the instrumentation amplifier's OTA."""

from pathlib import Path

from lincds.layout import centroid, magic, place

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "AUXP", "AUXN", "VTRI", "VBP", "VBNC", "VBPC"]

# device: (sizes group, drain, gate, source)
DEVICES = {
    "M9": ("tail", "TAIL", "VBP", "VDD"),
    "M1": ("pair", "D1", "INP", "TAIL"),
    "M2": ("pair", "D2", "INN", "TAIL"),
    "M3": ("diode", "D1", "D1", "X1"),
    "M4": ("diode", "D2", "D2", "X2"),
    "M11": ("degeneration", "X1", "VTRI", "VSS"),
    "M12": ("degeneration", "X2", "VTRI", "VSS"),
    "M5": ("mirror", "Y1", "D1", "Z1"),
    "M8": ("mirror", "Y2", "D2", "Z2"),
    "M13": ("aux", "Z1", "AUXP", "VSS"),
    "M14": ("aux", "Z2", "AUXN", "VSS"),
    "M15": ("ncascode", "OUTP", "VBNC", "Y1"),
    "M16": ("ncascode", "OUTN", "VBNC", "Y2"),
    "M17": ("pcascode", "OUTP", "VBPC", "W1"),
    "M18": ("pcascode", "OUTN", "VBPC", "W2"),
    "M6": ("source", "W1", "VBP", "VDD"),
    "M7": ("source", "W2", "VBP", "VDD"),
}


def _size(groups, device):
    group = groups[DEVICES[device][0]]
    return group["device"], group["w"], group["l"]


def unit_cells(sizes):
    groups = sizes["cells"]["ota"]
    return [(g["device"], g["w"], g["l"]) for g in groups.values()]


def _units(groups, names, rail):
    """Units for a row of device names, with a dummy at each end."""
    shapes = {_size(groups, name) for name in names}
    if len(shapes) != 1:
        raise place.PlacementError(f"a row needs one unit size, {' '.join(names)} have {len(shapes)}")
    cell = magic.unit_cell_name(*shapes.pop())
    dummy = place.Unit("dummy", cell, {"d": rail, "g": rail, "s": rail})
    units = [dummy]
    for name in names:
        _, drain, gate, source = DEVICES[name]
        units.append(place.Unit(name, cell, {"d": drain, "g": gate, "s": source}))
    units.append(place.Unit("dummy", cell, {"d": rail, "g": rail, "s": rail}))
    return units


def groups(sizes):
    g = sizes["cells"]["ota"]

    def count(device):
        return g[DEVICES[device][0]]["units"]

    def rows(patterns, rail):
        return [place.Row(_units(g, pattern, rail)) for pattern in patterns]

    pair = centroid.common_centroid("M1", "M2", count("M1"))
    centroid.check_common_centroid(pair, "M1", "M2")
    aux = centroid.common_centroid("M13", "M14", count("M13"))
    centroid.check_common_centroid(aux, "M13", "M14")
    degeneration = centroid.common_centroid("M11", "M12", count("M11"))
    mirror = centroid.interdigitated(([("M5", count("M5")), ("M3", count("M3"))],
                                      [("M8", count("M8")), ("M4", count("M4"))]))
    tail = count("M9")
    if tail % 2:
        raise place.PlacementError("the tail needs an even unit count to sit on the axis")
    sources = centroid.interdigitated(([("M6", count("M6")), ("M9", tail // 2)],
                                       [("M7", count("M7")), ("M9", tail // 2)]))
    return [
        place.Group("triode", "ptap", rows(degeneration + aux, "VSS")),
        place.Group("mirror", "ptap", rows(mirror, "VSS")),
        place.Group("ncascode", "ptap", rows([["M15", "M16"]], "VSS")),
        place.Group("pcascode", "ntap", rows([["M17", "M18"]], "VDD")),
        place.Group("sources", "ntap", rows(sources, "VDD")),
        place.Group("pair", "double", rows(pair, "VDD")),
    ]


def floorplan(sizes, device_dir):
    cells = {magic.unit_cell_name(*shape) for shape in unit_cells(sizes)}
    geometries = {}
    for cell in sorted(cells):
        path = Path(device_dir) / f"{cell}.gds"
        if not path.is_file():
            raise place.PlacementError(f"{path}: unit cell not drawn (run the devices step)")
        geometries[cell] = place.read_unit(path)
    return place.Floorplan(geometries).place(groups(sizes))
