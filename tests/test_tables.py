import os
import stat
import sys

import numpy as np
import pytest

from lincds import gmid, pdk, spice, tables
from lincds.__main__ import main

KIT = pdk.load("sky130")

# one deck for every device and condition
DECKS = len(KIT.TABLE_DEVICES) * len(KIT.table_conditions())

def write_raw(path, vectors, points=None):
    names = list(vectors)
    points = points if points is not None else len(next(iter(vectors.values())))
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


def sweep(device, vdd, scale=1.0, skip_last=False, resistance=0.0):
    """Raw vectors of a table sweep with simple square-law values, and with the given
    series resistance at both source and drain. Each width carries its own share of the
    current, so that every width's table reads the same ID/W."""
    gates, drains = tables.gate_grid(KIT, vdd), tables.drain_grid(KIT, vdd)
    vgs, vds = (grid.ravel() for grid in np.meshgrid(gates, drains))
    sign = 1 if KIT.DEVICES[device]["polarity"] == "n" else -1
    vectors = {"v(g)": sign * vgs, "v(d)": sign * vds}
    for width_index, width in enumerate(KIT.TABLE_WIDTHS_UM[device]):
        for index, length in enumerate(KIT.TABLE_LENGTHS_UM):
            current = width / 5 * scale * 1e-6 / length * (np.maximum(vgs - 0.4, 0) ** 2 + 1e-6)
            flat = 0 * vgs
            share = width / 5
            values = {"id": current, "gm": 2 * current / (np.maximum(vgs - 0.4, 0) + 1e-3),
                      "gds": current / 10, "gmbs": 0.2 * current, "cgg": share * 1e-15 + flat,
                      "cgs": share * -0.6e-15 + flat, "cgd": share * -0.1e-15 + flat, "cgso": share * 0.2e-15 + flat,
                      "cgdo": share * 0.2e-15 + flat, "cgbo": flat, "vth": 0.4 + flat, "vdsat": 0.1 + flat,
                      "vgs": vgs - current * resistance / share, "vds": vds - 2 * current * resistance / share}
            for name, value in values.items():
                vectors[KIT.op_vector(device, tables.instance(width_index, index), name)] = value
    if skip_last:
        vectors = {name: value[:-1] for name, value in vectors.items()}
    return vectors


def test_deck_sweeps_every_width_length_and_bias():
    deck = tables.deck(KIT, "nfet_01v8", "ss", 1.62, -40)
    assert deck.startswith("* gm/ID sweep of nfet_01v8, ss, 1.62 V, -40 C, W = 0.42, 0.84, 2, 4 um\n")
    assert f".lib {KIT.model_library()} ss" in deck
    assert ".temp -40" in deck
    assert "vg g 0 0" in deck and "vb 0 b 0" in deck
    for width_index, width in enumerate(KIT.TABLE_WIDTHS_UM["nfet_01v8"]):
        for index, length in enumerate(KIT.TABLE_LENGTHS_UM):
            assert f"x{width_index}_{index} d g 0 b sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} nf=1 " in deck
    assert "x3_0 d g 0 b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 " \
           "nrd=0.0725 nrs=0.0725" in deck
    step = f"{KIT.TABLE_VGS_STEP:g}"
    assert deck.count(f"dc vg 0 1.62 {step} vd 0.06 1.62 0.06") == len(KIT.body_biases(1.62))
    assert "alter vb dc = 0.6" in deck and "write bias2.raw" in deck
    assert "alter vb dc = 1.32\n" in deck and "write bias5.raw" in deck


@pytest.mark.parametrize("vdd, top", [(1.62, 1.32), (1.8, 1.5), (1.98, 1.68)])
def test_body_bias_axis_reaches_the_input_range(vdd, top):
    biases = KIT.body_biases(vdd)
    assert biases[0] == 0 and biases[-1] == pytest.approx(top)
    assert list(biases) == sorted(set(biases))


def test_pfet_deck_holds_magnitudes():
    deck = tables.deck(KIT, "pfet_01v8", "tt", 1.8, 27)
    assert "vg 0 g 0" in deck and "vd 0 d 0" in deck and "vb b 0 0" in deck


def test_steps_must_divide_the_supply():
    assert tables.steps(1.98, 0.06) == 33
    with pytest.raises(tables.BuildError, match="does not divide 1.7 V"):
        tables.steps(1.7, 0.06)


def write_sweeps(folder, device, vdd, **options):
    for index in range(len(KIT.body_biases(vdd))):
        write_raw(folder / f"bias{index}.raw", sweep(device, vdd, **options))
    return tables.sweeps(KIT, vdd, folder)


@pytest.mark.parametrize("width", [0.84, 5.0])
def test_frame_reads_every_sweep(tmp_path, width):
    for index in range(len(KIT.body_biases(1.62))):
        write_raw(tmp_path / f"bias{index}.raw", sweep("pfet_01v8", 1.62, scale=1 + index))
    frame = tables.frame(KIT, "pfet_01v8", tables.sweeps(KIT, 1.62, tmp_path), width)
    assert list(frame.columns) == list(gmid.COLUMNS)
    assert len(frame) == (len(KIT.TABLE_LENGTHS_UM) * len(KIT.body_biases(1.62))
                          * len(tables.drain_grid(KIT, 1.62)) * len(tables.gate_grid(KIT, 1.62)))
    assert frame.vgs.min() == 0 and frame.vgs.max() == 1.62 and frame.vds.min() == 0.06
    row = frame[(frame.l_um == 1.0) & (frame.vsb == 0.3) & (frame.vgs == 0.9) & (frame.vds == 0.6)]
    assert row.id_w.iloc[0] == pytest.approx(2 * 1e-6 * (0.25 + 1e-6) / 5)
    assert row.gm_id.iloc[0] == pytest.approx(2 / 0.501)
    assert row.gm_gds.iloc[0] == pytest.approx(2 * 10 / 0.501)
    assert row.cgg_w.iloc[0] == pytest.approx(1.4e-15 / 5)
    assert tables.drive(KIT, frame, 1.62) == pytest.approx(1e-6 / 0.15 * (1.22 ** 2 + 1e-6) / 5)


def test_a_width_without_a_table_is_not_read(tmp_path):
    swept = write_sweeps(tmp_path, "nfet_01v8", 1.62)
    with pytest.raises(gmid.TableError, match="no tables of nfet_01v8 at W = 5 um"):
        tables.frame(KIT, "nfet_01v8", swept, 5.0)


def test_series_resistance_gives_terminal_values(tmp_path):
    resistance = 1000.0
    frame = tables.frame(KIT, "nfet_01v8", write_sweeps(tmp_path, "nfet_01v8", 1.62, resistance=resistance), 4.0)
    row = frame[(frame.l_um == 1.0) & (frame.vsb == 0.0) & (frame.vgs == 0.9) & (frame.vds == 0.6)].iloc[0]
    current = 1e-6 * (0.25 + 1e-6)
    gm, gds = 2 * current / 0.501, current / 10
    degeneration = 1 + resistance * (gm + 0.2 * current + gds) + resistance * gds
    assert row.gm_id == pytest.approx(gm / degeneration / current)
    assert row.gm_gds == pytest.approx(gm / gds)
    gate = 1.4e-15 - gm / degeneration * resistance * (0.8e-15 - 0.3e-15)
    assert row.cgg_w == pytest.approx(gate / 5)
    assert row.ft == pytest.approx(gm / degeneration / (2 * np.pi * gate))


def test_internal_voltages_beyond_the_terminals_fail(tmp_path):
    swept = write_sweeps(tmp_path, "nfet_01v8", 1.62, resistance=-1e4)
    with pytest.raises(tables.BuildError, match="internal voltages of L = 0.15 um exceed the terminal ones"):
        tables.frame(KIT, "nfet_01v8", swept, 0.42)


def test_drive_needs_its_point(tmp_path):
    frame = tables.frame(KIT, "nfet_01v8", write_sweeps(tmp_path, "nfet_01v8", 1.62), 2.0)
    with pytest.raises(tables.BuildError, match="no single full-drive point at 1.98 V"):
        tables.drive(KIT, frame, 1.98)


def test_frame_refuses_a_short_sweep(tmp_path):
    for index in range(len(KIT.body_biases(1.62))):
        write_raw(tmp_path / f"bias{index}.raw", sweep("nfet_01v8", 1.62, skip_last=(index == 1)))
    with pytest.raises(tables.BuildError, match="bias1.raw: the sweep does not cover"):
        tables.sweeps(KIT, 1.62, tmp_path)


def test_frame_refuses_a_missing_sweep(tmp_path):
    for index in range(len(KIT.body_biases(1.62)) - 1):
        write_raw(tmp_path / f"bias{index}.raw", sweep("nfet_01v8", 1.62))
    with pytest.raises(spice.SpiceError, match="bias5.raw: raw file not found"):
        tables.sweeps(KIT, 1.62, tmp_path)


def test_frame_refuses_a_missing_vector(tmp_path):
    swept = write_sweeps(tmp_path, "nfet_01v8", 1.62)
    del swept[0][2][KIT.op_vector("nfet_01v8", "x1_3", "gds")]
    with pytest.raises(tables.BuildError, match=r"no vector @m.x1_3.msky130_fd_pr__nfet_01v8\[gds\]"):
        tables.frame(KIT, "nfet_01v8", swept, 0.84)


@pytest.mark.parametrize("name, value", [("gm", 0.0), ("id", -1e-9), ("vdsat", -0.1), ("cgg", float("nan"))])
def test_frame_refuses_a_nonpositive_value(tmp_path, name, value):
    swept = write_sweeps(tmp_path, "nfet_01v8", 1.62)
    swept[0][2][KIT.op_vector("nfet_01v8", "x2_0", name)][5] = value
    with pytest.raises(tables.BuildError, match=f"{name} of L = 0.15 um is {value:g}"):
        tables.frame(KIT, "nfet_01v8", swept, 2.0)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "not a binary raw file"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "complex raw files are not read"),
    (lambda data: data.replace(b"Variables:\n", b"Vectors:\n"), "no variable list"),
    (lambda data: data.replace(b"No. Variables: 2", b"No. Variables: 3"), "bytes of values|variables listed"),
    (lambda data: data.replace(b"No. Points: 4", b"No. Points: four"), "garbled raw header"),
    (lambda data: data.replace(b"No. Points: 4\n", b""), "no 'No. Points' line"),
    (lambda data: data[:-3], "bytes of values"),
    (lambda data: data.replace(b"\t1\tv(d)\tvoltage", b"v(d)"), "garbled variable line"),
])
def test_garbled_raw_files_fail(tmp_path, damage, message):
    path = write_raw(tmp_path / "x.raw", {"v(g)": np.arange(4.0), "v(d)": np.ones(4)})
    assert set(spice.read_raw(path)) == {"v(g)", "v(d)"}
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="raw file not found"):
        spice.read_raw(tmp_path / "bias0.raw")


def fake_ngspice(folder, script):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


FAKE_NGSPICE = """#!{python}
# writes the raw files of the nominal nfet deck from the test's sweep, and fails on the others
import sys
from pathlib import Path
deck = Path(sys.argv[2]).read_text()
if not deck.startswith("* gm/ID sweep of nfet_01v8, tt, 1.8 V"):
    sys.exit(1)
sys.path.insert(0, {tests!r})
from test_tables import sweep, write_raw
vdd = float(deck.splitlines()[0].split(", ")[2].split()[0])
for index in range({biases}):
    write_raw(Path(f"bias{{index}}.raw"), sweep("nfet_01v8", vdd))
"""


def test_partly_failed_build_leaves_no_table(tmp_path, monkeypatch):
    import sys
    from pathlib import Path
    outdir = tmp_path / "gmid"
    outdir.mkdir()
    (outdir / "notes.csv").write_text("not a table of ours\n")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, tests=str(Path(__file__).parent),
                                        biases=len(KIT.body_biases(1.8))))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    lines = []
    with pytest.raises(tables.BuildError, match=f"{DECKS - 1} of {DECKS} sweeps failed, no table kept"):
        tables.build(outdir, jobs=2, log=lines.append)
    assert [line for line in lines if "nfet_01v8_tt_1v80_27c, 4 widths" in line]
    assert not list(outdir.glob("*_*_*.csv*")) and not (outdir / "partial").exists()
    assert (outdir / "notes.csv").exists()


def test_failed_build_leaves_no_table(tmp_path, monkeypatch):
    outdir = tmp_path / "gmid"
    outdir.mkdir()
    (outdir / "nfet_01v8_w4_tt_1v80_27c.csv.gz").write_text("an old table\n")
    # exits 0 on some decks and writes no raw file, and fails on the others
    bin_dir = fake_ngspice(tmp_path / "bin", 'grep -q "pfet" "$2" && exit 1\nexit 0\n')
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(tables.BuildError, match=f"{DECKS} of {DECKS} sweeps failed, no table kept"):
        tables.build(outdir, jobs=2, log=lambda line: None)
    assert not list(outdir.glob("*.csv*")) and not list(outdir.glob("*.part"))


def test_ngspice_error_line_fails(tmp_path, monkeypatch):
    bin_dir = fake_ngspice(tmp_path / "bin", 'echo "Error: unknown subckt"\nexit 0\n')
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError, match="Error: unknown subckt"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    bin_dir = fake_ngspice(tmp_path / "bin", "exit 3\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError, match="ngspice exited with 3"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_ngspice_time_out_fails(tmp_path, monkeypatch):
    bin_dir = fake_ngspice(tmp_path / "bin", "sleep 5\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError, match="did not finish in 1 s"):
        spice.run("* deck\n.end\n", tmp_path / "run", timeout=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not installed"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_unknown_kit_fails_on_the_command_line(tmp_path, capsys):
    assert main(["tables", str(tmp_path / "gmid"), "--kit", "nokit"]) == 1
    assert "unknown process kit 'nokit'" in capsys.readouterr().err


def test_slowest_corner_is_the_least_drive():
    import pandas as pd
    summary = pd.DataFrame([
        {"device": "nfet_01v8", "corner": "ss", "vdd": 1.62, "temp": -40, "id_w_drive": 2e-4, "vgs_weak": 0.62},
        {"device": "nfet_01v8", "corner": "sf", "vdd": 1.62, "temp": -40, "id_w_drive": 1e-4, "vgs_weak": 0.57},
        {"device": "nfet_01v8", "corner": "ff", "vdd": 1.62, "temp": -40, "id_w_drive": 3e-4, "vgs_weak": 0.50},
        {"device": "nfet_01v8", "corner": "fs", "vdd": 1.62, "temp": -40, "id_w_drive": 2.5e-4, "vgs_weak": 0.63},
    ])
    expected = [("nfet_01v8", 1.62, -40, "sf", "ff", "fs")]
    assert tables.slowest(summary) == expected
    assert tables.slowest(summary.iloc[::-1]) == expected


def test_progress_is_flushed_line_by_line(monkeypatch):
    written = []

    class Log:
        def write(self, text):
            written.append(text)

        def flush(self):
            written.append(None)

    monkeypatch.setattr(sys, "stdout", Log())
    tables.progress("tables: [1/42] nfet_01v8_tt_1v62_125c, 4 widths, 19.2 s")
    assert written == ["tables: [1/42] nfet_01v8_tt_1v62_125c, 4 widths, 19.2 s", "\n", None]
