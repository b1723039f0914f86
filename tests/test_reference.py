import concurrent.futures
import math
import os
import re
from pathlib import Path

import pytest

from lincds import design, sizing, spice
from lincds.design import Corner
from lincds.devices import Notes
from lincds.pdk import sky130

ROOT = Path(__file__).parents[1]
TABLES = ROOT / "build" / "gmid"
DECK = ROOT / "tests" / "cases" / "beta_multiplier.spice"

CURRENT_A = 432e-9
TOLERANCE = 0.05
RATIO_TOLERANCE = 0.02

DESIGN_CORNERS = ("tt", "tt_1v62_m40c", "tt_1v62_125c")
# The design's rclow and rchigh corners put low or high passives under ss or ff
# transistors, which no kit section holds. We add the hh and ll sections at the
# temperature ends instead.
EXTRA_CORNERS = (Corner("hh_1v62_m40c", "tt", 1.62, -40.0, "high", "high"),
                 Corner("ll_1v62_125c", "tt", 1.62, 125.0, "low", "low"))
CORNER_NAMES = DESIGN_CORNERS + tuple(corner.name for corner in EXTRA_CORNERS)
COLD, HOT = "tt_1v62_m40c", "tt_1v62_125c"

CURRENT_LINE = re.compile(r"iref\s*=\s*(\S+)")


def parse_current(log):
    """The iref figure of an ngspice log, in amperes."""
    found = [line.strip() for line in log.splitlines() if re.match(r"\s*iref\b", line)]
    if not found:
        raise ValueError("no 'iref = ...' line in the log")
    if len(found) > 1:
        raise ValueError(f"iref is printed {len(found)} times")
    match = CURRENT_LINE.fullmatch(found[0])
    try:
        value = float(match.group(1)) if match else None
    except ValueError:
        value = None
    if value is None:
        raise ValueError(f"garbled current in line {found[0]!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"current is not a positive number in line {found[0]!r}")
    return value


def section(corner):
    """Kit library section with this corner's transistors and resistors."""
    if corner.res == "nominal":
        return corner.process
    if corner.process == "tt":
        return {"high": "hh", "low": "ll"}[corner.res]
    pytest.fail(f"corner {corner.name}: no kit section has {corner.process} transistors "
                f"with {corner.res} resistors")


def deck(corner, segments, length):
    width, unit_length = sizing.REFERENCE_UNIT
    device = sizing.NFET
    single = sky130.instance_line("xsingle", "gate", "gate", "0", "0", device, width, unit_length)
    wide = [sky130.instance_line(f"xwide{index}", "drain", "gate", "source", "0", device, width, unit_length)
            for index in range(1, sizing.REFERENCE_RATIO + 1)]
    nodes = ["source"] + [f"r{index}" for index in range(1, segments)] + ["0"]
    resistors = [f"xr{index + 1} {nodes[index]} {nodes[index + 1]} 0 {sky130.spice_name(sizing.RESISTOR)} "
                 f"w={sizing.RESISTOR_WIDTH_UM:g} l={length:g}" for index in range(segments)]
    pfet, (pfet_width, pfet_length) = sizing.PFET, sizing.SOURCE_UNIT
    mirror = [sky130.instance_line("xdiode", "drain", "drain", "vdd", "vdd", pfet, pfet_width, pfet_length),
              sky130.instance_line("xcopy", "gate", "drain", "vdd", "vdd", pfet, pfet_width, pfet_length)]
    return DECK.read_text().format(library=sky130.model_library().as_posix(), section=section(corner),
                                   temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", single=single,
                                   wide="\n".join(wide), resistors="\n".join(resistors),
                                   mirror="\n".join(mirror))


@pytest.fixture(scope="module")
def reference():
    if not (TABLES / "tables.stamp").is_file():
        pytest.fail(f"the gm/ID tables are not built in {TABLES} (make tables)")
    tables = sizing.Tables(TABLES)
    inputs = design.load(ROOT / "design" / "ia.toml", ROOT)
    known = {corner.name: corner for corner in inputs.corners}
    missing = [name for name in DESIGN_CORNERS if name not in known]
    if missing:
        pytest.fail(f"design/ia.toml has no corner {', '.join(missing)}")
    corners = {name: known[name] for name in DESIGN_CORNERS}
    corners.update((corner.name, corner) for corner in EXTRA_CORNERS)

    notes = Notes()
    nominal = sizing.nominal(inputs)
    segments, length = sizing.resistor_segments(sizing.reference_resistance(tables, nominal, CURRENT_A, notes))
    predicted = {name: sizing.reference_current(tables, corner, sizing.resistance(segments, length, corner), notes)
                 for name, corner in corners.items()}
    return {"corners": corners, "segments": segments, "length": length, "predicted": predicted,
            "notes": notes}


@pytest.fixture(scope="module")
def simulated(reference, tmp_path_factory):
    def one(corner, folder):
        return parse_current(spice.run(deck(corner, reference["segments"], reference["length"]), folder))

    # folders first, because mktemp is not safe across threads
    corners = list(reference["corners"].values())
    folders = [tmp_path_factory.mktemp(f"reference_{corner.name}") for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(corners), os.cpu_count() or 1)) as pool:
        currents = list(pool.map(one, corners, folders))
    return {corner.name: current for corner, current in zip(corners, currents)}


# log parser

def test_current_is_read():
    assert parse_current("Doing analysis at TEMP = 27.000000\niref = 4.32727E-07\n") == pytest.approx(4.32727e-7)


@pytest.mark.parametrize("log, message", [
    ("Doing analysis at TEMP = 27.000000", "no 'iref"),
    ("iref = 4.3e-07\niref = 4.4e-07", "2 times"),
    ("iref = ", "garbled"), ("iref = 432n", "garbled"), ("iref: 4.3e-07", "garbled"),
    ("iref = 4.3e-07 A", "garbled"), ("iref = nan", "not a positive"), ("iref = -4.3e-07", "not a positive"),
])
def test_a_bad_current_fails(log, message):
    with pytest.raises(ValueError, match=message):
        parse_current(log)


def test_only_kit_sections_are_simulated():
    assert section(Corner("a", "ss", 1.62, 125.0)) == "ss"
    assert section(EXTRA_CORNERS[0]) == "hh"
    with pytest.raises(pytest.fail.Exception, match="no kit section"):
        section(Corner("b", "ss", 1.62, -40.0, "low", "low"))


# tool against ngspice

def test_reference_is_sized_for_its_current(reference):
    assert reference["predicted"]["tt"] == pytest.approx(CURRENT_A, rel=0.01)


@pytest.mark.parametrize("name", CORNER_NAMES)
def test_current_matches_ngspice(reference, simulated, name):
    predicted, measured = reference["predicted"][name], simulated[name]
    error = predicted / measured - 1
    notes = "; ".join(reference["notes"]) or "none"
    assert abs(error) <= TOLERANCE, (
        f"{name}: tool {predicted * 1e9:.1f} nA, ngspice {measured * 1e9:.1f} nA ({error:+.1%}) with "
        f"{reference['segments']} x {reference['length']:g} um of {sizing.RESISTOR}, tool notes: {notes}")


def test_temperature_ratio_matches_ngspice(reference, simulated):
    predicted = reference["predicted"][HOT] / reference["predicted"][COLD]
    measured = simulated[HOT] / simulated[COLD]
    error = predicted / measured - 1
    assert abs(error) <= RATIO_TOLERANCE, \
        f"I({HOT})/I({COLD}): tool {predicted:.4f}, ngspice {measured:.4f} ({error:+.1%})"
