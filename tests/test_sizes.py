from pathlib import Path

import pytest

from lincds import sizes

CASES = Path(__file__).parent / "cases"


def test_loads_groups():
    design = sizes.load(CASES / "good.sizes.toml")
    assert design["cells"]["ota"]["pair"] == {"device": "pfet_01v8", "w": 5.0, "l": 2.0, "units": 4}


def test_tcl_holds_every_size(tmp_path):
    design = sizes.load(CASES / "good.sizes.toml")
    path = tmp_path / "sizes" / "ia.sizes.tcl"
    sizes.write_tcl(design, path)
    text = path.read_text()
    assert "set ::ota_pair_w 5\n" in text
    assert "set ::ota_pair_l 2\n" in text
    assert "set ::ota_pair_units 4\n" in text
    assert "set ::ota_diode_w 0.42\n" in text
    assert not list(tmp_path.rglob("*.part"))


def test_committed_sizes_load():
    design = sizes.load(Path(__file__).parents[1] / "design" / "ia.sizes.toml")
    assert set(design["cells"]["ota"]) == {"tail", "pair", "diode", "degeneration", "mirror",
                                           "aux", "ncascode", "pcascode", "source"}


@pytest.mark.parametrize("case, message", [
    ("missing.sizes.toml", "sizes file not found"),
    ("broken.sizes.toml", "not valid TOML"),
    ("not_utf8.sizes.toml", "not valid TOML"),
    ("garbled.sizes.toml", "ota.pair.w: expected a number, got 'five'"),
    ("unknown_device.sizes.toml", "unknown device 'pfet_05v0'"),
    ("nokit.sizes.toml", "unknown process kit 'nokit'"),
    ("below_minimum.sizes.toml", "below the kit minimum"),
])
def test_bad_sizes_fail_clearly(case, message):
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(CASES / case)


def test_group_keys_are_checked():
    kit = __import__("lincds.pdk.sky130", fromlist=["sky130"])
    with pytest.raises(sizes.SizesError, match="missing units"):
        sizes.check_group(kit, "ota", "pair", {"device": "pfet_01v8", "w": 5, "l": 2})
    with pytest.raises(sizes.SizesError, match="whole number"):
        sizes.check_group(kit, "ota", "pair", {"device": "pfet_01v8", "w": 5, "l": 2, "units": 1.5})
    with pytest.raises(sizes.SizesError, match="off the 0.005 um grid"):
        sizes.check_group(kit, "ota", "pair", {"device": "pfet_01v8", "w": 5.001, "l": 2, "units": 1})


def test_command_line_reports_error(tmp_path, capsys):
    from lincds.__main__ import main
    assert main(["tcl", str(CASES / "nokit.sizes.toml"), str(tmp_path / "out.tcl")]) == 1
    assert "unknown process kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out.tcl").exists()
