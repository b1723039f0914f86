from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from lincds import sizes
from lincds.layout import bias, bootstrap, centroid, magic, ota, place

CASES = Path(__file__).parent / "cases"


def test_common_centroid_pair_shares_centroid():
    for units in (2, 4, 6, 8):
        rows = centroid.common_centroid("M1", "M2", units)
        assert [row.count("M1") for row in rows] == [units // 2, units // 2]
        assert centroid.centroid(rows, "M1") == centroid.centroid(rows, "M2")
        centroid.check_common_centroid(rows, "M1", "M2")


def test_broken_pattern_fails():
    rows = [["M1", "M1", "M2", "M2"], ["M2", "M2", "M1", "M1"]]
    centroid.check_common_centroid(rows, "M1", "M2")
    with pytest.raises(centroid.PatternError, match="do not share a centroid"):
        centroid.check_common_centroid([["M1", "M1", "M2", "M2"], ["M1", "M2", "M2", "M1"]], "M1", "M2")
    with pytest.raises(centroid.PatternError, match="do not share a centroid"):
        centroid.check_common_centroid([["M2", "M1", "M2", "M1"]], "M1", "M2")
    with pytest.raises(centroid.PatternError, match="even unit count"):
        centroid.common_centroid("M1", "M2", 3)
    with pytest.raises(centroid.PatternError, match="no units"):
        centroid.centroid(rows, "M9")


def test_interdigitated_row_mirrors_the_sides():
    (row,) = centroid.interdigitated(([("M5", 3), ("M3", 1)], [("M8", 3), ("M4", 1)]))
    assert sorted(row) == sorted(["M5"] * 3 + ["M8"] * 3 + ["M3", "M4"])
    swap = {"M5": "M8", "M8": "M5", "M3": "M4", "M4": "M3"}
    assert row == [swap[name] for name in reversed(row)]
    with pytest.raises(centroid.PatternError):
        centroid.interdigitated(([("M5", 3)], [("M8", 2)]))


def test_devices_script_draws_each_unit_once():
    script = magic.devices_script("sky130", [("pfet_01v8", 5, 2), ("pfet_01v8", 5, 2), ("nfet_01v8", 0.42, 8)], "out")
    assert script.count("lincds_unit lincds_pfet_01v8_w5_l2 sky130_fd_pr__pfet_01v8 5 2") == 1
    assert "lincds_unit lincds_nfet_01v8_w0p42_l8 sky130_fd_pr__nfet_01v8 0.42 8" in script


@pytest.mark.parametrize("device, w, l", [("nfet_01v8", 0.41, 1), ("pfet_01v8", 1, 0.14)])
def test_devices_script_refuses_size_below_minimum(device, w, l):
    with pytest.raises(magic.LayoutError, match="below the kit minimum"):
        magic.devices_script("sky130", [(device, w, l)], "out")


def test_devices_script_refuses_unknown_device_and_kit():
    with pytest.raises(magic.LayoutError, match="unknown device"):
        magic.devices_script("sky130", [("nfet_g5v0d10v5", 1, 1)], "out")
    from lincds import pdk
    with pytest.raises(pdk.KitError, match="nokit"):
        magic.devices_script("nokit", [("nfet_01v8", 1, 1)], "out")


def test_rings_script_refuses_unknown_kind():
    with pytest.raises(magic.LayoutError, match="unknown kind"):
        magic.rings_script({"ring": ("pwell", 5, 5)}, "out")


def test_stubs_of_different_nets_must_not_meet():
    from lincds.layout import place
    place.check_stubs([("D1", 1.0, 0.0, 3.0), ("D2", 3.0, 0.0, 3.0), ("D1", 1.2, 5.0, 3.0)])
    with pytest.raises(place.PlacementError, match="D1 and D2"):
        place.check_stubs([("D1", 1.0, 0.0, 3.0), ("D2", 1.3, 5.0, 2.0)])
    with pytest.raises(place.PlacementError, match="D1 and D2"):
        place.check_stubs([("D2", 1.3, 5.0, 2.0), ("D1", 1.0, 0.0, 3.0)])


def test_stub_spacing_limit():
    from lincds.layout import place
    reach = place.STUB_REACH
    place.check_stubs([("D1", 1.0, 0.0, 3.0), ("D2", 1.0 + reach, 0.0, -3.0)])
    with pytest.raises(place.PlacementError):
        place.check_stubs([("D1", 1.0, 0.0, 3.0), ("D2", 1.0 + reach - 0.005, 0.0, -3.0)])


def test_via2_landing_needs_room_beside_a_stub():
    from lincds.layout import place
    landing_reach = place.LANDING_REACH
    place.check_stubs([("D1", 1.0, 0.0, 3.0), ("D2", 1.0 + landing_reach, 0.0, 5.0)])
    with pytest.raises(place.PlacementError, match="via2 landing"):
        place.check_stubs([("D1", 1.0, 0.0, 3.0), ("D2", 1.0 + landing_reach - 0.005, 0.0, 5.0)])


def test_close_landings_of_one_net_are_bridged():
    from lincds.layout import place
    assert place.bridges([2.0, 1.0, 1.475], 3.0) == [(1.0, 2.815, 1.475, 3.185)]
    assert place.bridges([1.0, 1.6], 3.0) == []


# bias block

def bias_sizes():
    return sizes.load(CASES / "bias.sizes.toml")


def placed_units(cell, design):
    placed = {}
    for group in cell.groups(design):
        for row in group.rows:
            for unit in row.units:
                placed.setdefault(unit.device, []).append(unit)
    return placed


@pytest.mark.parametrize("cell", [bias.CORE, bias.STARTUP], ids=lambda cell: cell.name)
def test_every_device_is_placed_with_its_nets(cell):
    design = bias_sizes()
    placed = placed_units(cell, design)
    assert set(placed) - {"dummy"} == set(cell.devices) | set(cell.resistors)
    for name, (_, drain, gate, source) in cell.devices.items():
        assert len(placed[name]) == cell.units(design, name)
        assert all(unit.nets == {"d": drain, "g": gate, "s": source} for unit in placed[name])
    for name, (group, _, _) in cell.resistors.items():
        assert len(placed[name]) == design["cells"]["bias"][group]["units"]


def test_sources_are_one_unit_each_and_the_reference_shares_a_row():
    design = bias_sizes()
    placed = placed_units(bias.CORE, design)
    assert [len(placed[name]) for name in ("MP1", "MP2", "MP3", "MP4", "MP5")] == [1] * 5
    (reference,) = [group for group in bias.CORE.groups(design) if group.name == "core_reference"]
    names = [unit.device for unit in reference.rows[0].units]
    assert names[0] == names[-1] == "dummy"
    assert names.count("MN1") == 1 and names.count("MN2") == 8
    assert names.index("MN1") == names.index("MN2") + 4


def segment_geometries(cell):
    return {cell: place.SegmentGeometry(cell, (-0.6, -20, 0.6, 20), (0, 19), (0, -19), -0.3)}


@pytest.mark.parametrize("count", [1, 2, 7, 28])
def test_chain_runs_in_series(count):
    units = bias.chain("R", "segment", count, "A", "B")
    assert len(units) == count
    net = "A"
    for unit in units:
        ends = [unit.nets["top"], unit.nets["bottom"]]
        assert net in ends
        net = ends[1] if ends[0] == net else ends[0]
    assert net == "B"
    row = place.Row(units)
    geometries = segment_geometries("segment")
    joins = [(units.index(left), end) for left, _, end in place.straps(row, geometries)]
    assert joins == [(index, "top" if index % 2 == 0 else "bottom") for index in range(count - 1)]
    pads = [pad for unit in units for pad in place.terminals(row, unit, geometries["segment"])]
    assert sorted(pad[0] for pad in pads) == ["A", "B"]


def test_head_with_no_partner_fails():
    units = bias.chain("R", "segment", 3, "A", "B")
    del units[1]
    with pytest.raises(place.PlacementError, match="exactly one neighbour"):
        place.straps(place.Row(units), segment_geometries("segment"))


def test_missing_or_wrong_group_fails():
    design = bias_sizes()
    del design["cells"]["bias"]["vtri_resistor"]
    with pytest.raises(place.PlacementError, match=r"bias\.vtri_resistor: no such group .*RTRI"):
        bias.CORE.groups(design)
    design = bias_sizes()
    design["cells"]["bias"]["sink"]["device"] = "res_high_po"
    with pytest.raises(place.PlacementError, match="MN3 needs a transistor"):
        bias.CORE.groups(design)
    design = bias_sizes()
    design["cells"]["bias"]["sources"]["units"] = 6
    with pytest.raises(place.PlacementError, match="expected 5 units, one for each of MP1"):
        bias.CORE.groups(design)
    design = bias_sizes()
    del design["cells"]["bias"]
    with pytest.raises(place.PlacementError, match=r"no \[bias\.\*\] groups"):
        bias.STARTUP.groups(design)


def test_missing_unit_cell_fails(tmp_path):
    with pytest.raises(place.PlacementError, match="unit cell not drawn"):
        bias.STARTUP.floorplan(bias_sizes(), tmp_path)


def test_devices_script_draws_resistor_segments():
    script = magic.devices_script("sky130", [("res_high_po", 0.35, 38.0), ("res_high_po", 0.35, 38.0)], "out")
    assert script.count("lincds_segment lincds_res_high_po_w0p35_l38 sky130_fd_pr__res_high_po_0p35 0.35 38") == 1
    with pytest.raises(magic.LayoutError, match="only at w"):
        magic.devices_script("sky130", [("res_high_po", 0.5, 38.0)], "out")


def test_ring_names_are_not_shared():
    design = sizes.load(Path(__file__).parent.parent / "design" / "ia.sizes.toml")
    ota_names = {group.name for group in ota.groups(design)}
    bias_names = [group.name for cell in (bias.CORE, bias.STARTUP) for group in cell.groups(bias_sizes())]
    assert len(set(bias_names)) == len(bias_names)
    assert not ota_names & set(bias_names)
    first = SimpleNamespace(groups=[place.Group("x", "ptap", [], [("ring_x", "ptap", (0, 0, 5, 5), "VSS")])])
    second = SimpleNamespace(groups=[place.Group("x", "ptap", [], [("ring_x", "ptap", (0, 0, 6, 5), "VSS")])])
    assert place.ring_cells(first, first) == {"ring_x": ("ptap", 5, 5)}
    with pytest.raises(place.PlacementError, match="two sizes"):
        place.ring_cells(first, second)


def test_ota_degeneration_gates_are_vtri():
    assert "VREF" not in ota.PORTS and "VTRI" in ota.PORTS
    assert ota.DEVICES["M11"][2] == ota.DEVICES["M12"][2] == "VTRI"


def short_unit(path):
    """met1 of Magic's nfet 0.84/0.3 um unit."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("short")
    met1 = layout.layer(68, 20)
    for box in [(-0.145, 0.58, 0.145, 0.81), (-0.41, -0.42, -0.18, 0.42), (0.18, -0.42, 0.41, 0.42),
                (-0.145, -0.81, 0.145, -0.58)]:
        cell.shapes(met1).insert(db.DBox(*box))
    cell.shapes(layout.layer(66, 20)).insert(db.DBox(-0.565, -0.88, 0.565, 0.88))
    layout.write(str(path))
    return place.read_unit(path)


def test_short_gate_moves_its_via_onto_a_tab(tmp_path):
    unit = short_unit(tmp_path / "short.gds")
    x, y = unit.gate_top_pad
    assert x <= unit.drain[0] - place.LANDING_REACH
    assert y - place.VIA1_PAD[1] / 2 >= 0.42 + place.MET1_SPACING - 1e-9
    assert unit.gate_top_tab[0] <= x - place.VIA1_PAD[0] / 2 and unit.gate_top_tab[3] >= y + place.VIA1_PAD[1] / 2
    assert len(unit.fills) == 2
    for left, bottom, right, top in unit.fills:
        assert (right - left) * (top - bottom) >= place.MET1_AREA
    row = place.Row([place.Unit("MI", "short", {"d": "VBP", "g": "SU", "s": "VSS"})])
    place.assign_gates(row)
    pads = place.terminals(row, row.units[0], unit)
    tracks = {"VBP": 3.0, "SU": 3.8, "VSS": -3.0}
    place.check_stubs([(net, x, y, tracks[net]) for net, x, y, _ in pads])


# bootstrapped switch

def bootstrap_sizes():
    return sizes.load(CASES / "bootstrap.sizes.toml")


def fake_units(design):
    """Unit geometries with room between the pads, for floorplans without Magic."""
    return {bootstrap.cell_of(design, name): place.UnitGeometry(
        bootstrap.cell_of(design, name), (-0.9, -0.7, 0.9, 0.7), (-0.6, 0.0), (0.6, 0.0), (0.0, 0.55),
        (0.0, -0.55), (-0.7, 0.3, 0.7, 0.65), gate_top_pad=(0.0, 0.55), gate_bottom_pad=(0.0, -0.55))
        for name in bootstrap.DEVICES}


def bootstrap_plan(design, first=bootstrap.FIRST_TRUNKS):
    return place.Floorplan(fake_units(design)).place(bootstrap.groups(design), first)


def test_bootstrap_places_every_device_with_its_nets():
    design = bootstrap_sizes()
    design["cells"]["bootstrap"]["main"]["units"] = 3
    placed = {}
    for group in bootstrap.groups(design):
        for row in group.rows:
            for unit in row.units:
                placed.setdefault(unit.device, []).append(unit)
    assert set(placed) == set(bootstrap.DEVICES)
    for name, (_, drain, gate, source) in bootstrap.DEVICES.items():
        assert len(placed[name]) == (3 if name == "MS" else 1)
        assert all(unit.nets == {"d": drain, "g": gate, "s": source} for unit in placed[name])


def test_bootstrap_rings_are_tied_to_their_bulks():
    plan = bootstrap_plan(bootstrap_sizes())
    rings = {group.name: [(kind, net) for _, kind, _, net in group.rings] for group in plan.groups}
    assert rings == {"bootstrap_cascode": [("ptap", "X"), ("dnwell", "VDD")],
                     "bootstrap_nmos_low": [("ptap", "VSS")],
                     "bootstrap_isolated": [("ptap", "BOT"), ("dnwell", "VDD")],
                     "bootstrap_nmos": [("ptap", "VSS")],
                     "bootstrap_pmos": [("ntap", "VDD")],
                     "bootstrap_boost": [("ntap", "TOP")]}
    assert {net for net, _, _ in plan.ring_taps} == {"X", "BOT", "VDD", "VSS", "TOP"}
    assert place.ring_cells(plan)["lincds_ring_dnwell_bootstrap_isolated"][0] == "dnwell"
    assert place.ring_cells(plan)["lincds_ring_dnwell_bootstrap_cascode"][0] == "dnwell"


def test_bootstrap_pulldown_cascode_sits_in_its_own_well():
    plan = bootstrap_plan(bootstrap_sizes())
    wells = {group.name: {unit.device for row in group.rows for unit in row.units} for group in plan.groups}
    assert wells["bootstrap_cascode"] == {"MN8"}
    assert wells["bootstrap_isolated"] == {"MN2", "MN3", "MN4"}
    assert "MN5" not in bootstrap.DEVICES


def test_bootstrap_capacitor_is_strapped_to_its_trunks():
    plan = bootstrap_plan(bootstrap_sizes())
    geometry = bootstrap.CapacitorGeometry("cap", (-6.18, -5.45, 6.18, 5.45), (-6.18, -5.45, 6.18, 5.45),
                                           (-5.785, -5.055, 4.325, 5.055))
    bootstrap.add_capacitor(plan, geometry, 2, "TOP", "BOT")
    assert [block[0] for block in plan.blocks] == ["cap", "cap"]
    assert all(y + geometry.bbox[1] >= plan.top + bootstrap.CAP_CLEARANCE - 1e-9 for _, _, y in plan.blocks)
    assert all(x + geometry.bbox[2] < plan.trunk_x0 for _, x, _ in plan.blocks)
    vias = {layer: [((box[0] + box[2]) / 2, (box[1] + box[3]) / 2) for kind, box in plan.wires if kind == layer]
            for layer in ("via2", "via3")}
    assert [x for x, _ in vias["via3"]] == [pytest.approx(plan.trunks["TOP"])]
    assert sorted(x for x, _ in vias["via2"]) == pytest.approx(sorted([plan.trunks["BOT"]] * 2 + [plan.trunks["TOP"]]))


def test_bootstrap_missing_or_wrong_group_fails():
    design = bootstrap_sizes()
    del design["cells"]["bootstrap"]["kick"]
    with pytest.raises(place.PlacementError, match=r"bootstrap\.kick: no such group .*MN4"):
        bootstrap.unit_cells(design)
    design = bootstrap_sizes()
    del design["cells"]["bootstrap"]
    with pytest.raises(place.PlacementError, match=r"no \[bootstrap\.\*\] groups"):
        bootstrap.groups(design)
    design = bootstrap_sizes()
    design["cells"]["bootstrap"]["boost"]["device"] = "nfet_01v8"
    with pytest.raises(place.PlacementError, match="CB needs a capacitor"):
        bootstrap.unit_cells(design)
    design = bootstrap_sizes()
    design["cells"]["bootstrap"]["track"]["device"] = "pfet_01v8"
    with pytest.raises(place.PlacementError, match="MN2 in the isolated ring"):
        bootstrap.groups(design)


def test_bootstrap_sizes_move_the_unit_cells():
    design = bootstrap_sizes()
    design["cells"]["bootstrap"]["pass"]["w"] = 1.68
    assert ("pfet_01v8", 1.68, 0.3) in bootstrap.unit_cells(design)
    script = magic.devices_script("sky130", bootstrap.unit_cells(design), "out")
    assert "lincds_unit lincds_pfet_01v8_w1p68_l0p3 sky130_fd_pr__pfet_01v8 1.68 0.3" in script
    assert "lincds_capacitor lincds_cap_mim_m3_1_w10p5_l10p5 sky130_fd_pr__cap_mim_m3_1 10.5 10.5" in script


def test_rings_script_draws_deep_nwell():
    script = magic.rings_script({"ring_x": ("dnwell", 12, 14)}, "out")
    assert "lincds_dnwell ring_x 12.000 14.000" in script
    assert "sky130::deep_nwell_draw" in script


def test_unknown_ring_fails():
    with pytest.raises(place.PlacementError, match="unknown ring"):
        place.Floorplan({}).place([place.Group("x", "pwell", [place.Row([])])])


def test_shielded_net_has_a_shield_on_each_side():
    nets = place.shielded(["OUT", "G", "IN"], {"OUT": "VSS"})
    assert nets[1] == "OUT" and nets[0].startswith("VSS~") and nets[2].startswith("VSS~")
    assert len(set(nets)) == len(nets)
    assert place.shielded(["G", "IN"], {"OUT": "VSS"}) == ["G", "IN"]


@pytest.mark.parametrize("net", ["OUT", "IN", "Y"])
def test_bootstrap_quiet_tracks_lie_between_vss_shields(net):
    plan = bootstrap_plan(bootstrap_sizes())
    seen = 0
    for tracks in plan.channels:
        if net not in tracks:
            continue
        seen += 1
        order = sorted(tracks, key=tracks.get)
        index = order.index(net)
        assert order[index - 1].startswith("VSS~") and order[index + 1].startswith("VSS~")
    assert seen


def test_bootstrap_input_trunk_sits_between_supplies():
    plan = bootstrap_plan(bootstrap_sizes())
    order = sorted(plan.trunks, key=plan.trunks.get)
    assert order[0] == "OUT"
    index = order.index("IN")
    assert {order[index - 1], order[index + 1]} == {"VSS", "VDD"}


def test_first_trunks_must_be_nets_of_the_floorplan():
    with pytest.raises(place.PlacementError, match="first trunks NOPE are not nets"):
        bootstrap_plan(bootstrap_sizes(), first=("NOPE",))


# well junctions of the drawn switch, which its bench adds

def _wells_gds(path, rings):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bootstrap_switch")
    nwell = layout.layer(64, 20)
    dnwell = layout.layer(64, 18)
    # an n-well of 6 x 4 um, and a deep n-well of 10 x 8 um whose n-well ring is 1 um wide
    top.shapes(nwell).insert(db.DBox(0, 20, 6, 24))
    top.shapes(dnwell).insert(db.DBox(0, 0, 10, 8))
    for box in (db.DBox(0, 0, 10, 1), db.DBox(0, 7, 10, 8), db.DBox(0, 1, 1, 7), db.DBox(9, 1, 10, 7)):
        top.shapes(nwell).insert(box)
    for name, box in rings.items():
        ring = layout.create_cell(name)
        ring.shapes(layout.layer(66, 44)).insert(box)
        top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


WELL_RINGS = {"lincds_ring_ntap_bootstrap_boost": db.DBox(0.5, 20.5, 5.5, 23.5),
              "lincds_ring_ptap_bootstrap_isolated": db.DBox(2, 2, 8, 6)}


def test_well_junctions_by_hand(tmp_path):
    path = _wells_gds(tmp_path / "wells.gds", WELL_RINGS)
    wells = {"TOP": bootstrap.WELLS["TOP"], "BOT": bootstrap.WELLS["BOT"]}
    found = bootstrap.well_junctions(path, wells)
    # the n-well is 6 x 4 um; the p-well is the 8 x 6 um inside the ring
    assert found["TOP"] == pytest.approx((24.0, 20.0))
    assert found["BOT"] == pytest.approx((48.0, 28.0))
    text = bootstrap.wells_tcl(found)
    assert "set ::bootstrap_well_bot_area 48" in text and "set ::bootstrap_well_top_perimeter 20" in text


def test_well_junctions_refuse_missing_garbled_or_unringed_layouts(tmp_path):
    with pytest.raises(place.PlacementError, match="no layout"):
        bootstrap.well_junctions(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(place.PlacementError, match="garbled.gds"):
        bootstrap.well_junctions(garbled)
    path = _wells_gds(tmp_path / "wells.gds", {"lincds_ring_ntap_bootstrap_boost": WELL_RINGS[
        "lincds_ring_ntap_bootstrap_boost"]})
    with pytest.raises(place.PlacementError, match="BOT needs one guard ring"):
        bootstrap.well_junctions(path)
    path = _wells_gds(tmp_path / "far.gds", {"lincds_ring_ntap_bootstrap_boost": db.DBox(30, 30, 31, 31)})
    with pytest.raises(place.PlacementError, match="no nwell at the guard ring"):
        bootstrap.well_junctions(path, {"TOP": bootstrap.WELLS["TOP"]})
