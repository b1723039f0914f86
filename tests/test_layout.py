import pytest

from lincds.layout import centroid, magic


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
    reach = place.STUB_WIDTH + 0.14
    place.check_stubs([("D1", 1.0, 0.0, 3.0), ("D2", 1.0 + reach, 0.0, 3.0)])
    with pytest.raises(place.PlacementError):
        place.check_stubs([("D1", 1.0, 0.0, 3.0), ("D2", 1.0 + reach - 0.005, 0.0, 3.0)])
