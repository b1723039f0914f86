import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from lincds import design, devices, pdk, report, sizes, sizing, spice
from lincds.units import BOLTZMANN, ZERO_CELSIUS

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "gmid"


def tables_or_fail():
    if not (TABLES / "tables.stamp").is_file():
        pytest.fail(f"the gm/ID tables are not built in {TABLES} (make tables)")
    return sizing.Tables(TABLES)


@pytest.fixture(scope="module")
def sized():
    tables_or_fail()
    inputs = design.load(ROOT / "design" / "ia.toml", ROOT)
    choice, reference, rows = sizing.size(inputs, TABLES)
    return inputs, choice, reference, rows


# design file

def test_design_file_reads():
    inputs = design.load(ROOT / "design" / "ia.toml", ROOT)
    assert len(inputs.corners) == 25
    assert [corner.name for corner in inputs.ci_corners] == [
        "tt", "ss_1v62_125c", "sf_1v62_m40c", "fs_1v62_m40c", "ff_1v98_125c"]
    assert inputs["settling.epsilon_phase2"] == pytest.approx(0.0013)
    assert inputs.unit == pytest.approx(0.5e-12)
    assert inputs["offsets.main_mv"] == pytest.approx(5e-3)
    assert inputs.clock.t2 == pytest.approx(45e-6)


@pytest.mark.parametrize("case, message", [
    ("ia_missing_key.design.toml", r"\[settling\]: missing margin"),
    ("ia_garbled.design.toml", r"epsilon_phase2: expected a positive number, got '0.13 %'"),
    ("ia_gain_mismatch.design.toml", r"9 input units over 1 feedback units is not the gain of 10"),
    ("ia_no_limits.design.toml", r"nokit.limits.toml: limits file not found"),
    ("ia_low_margin.design.toml", r"margin: expected a margin of at least 1, got 0.9"),
    ("ia_epsilon_one.design.toml", r"epsilon_phase1: expected a fraction below 1, got 1.0"),
    ("missing.design.toml", r"design file not found"),
    ("not_utf8.design.toml", r"not valid TOML"),
])
def test_bad_design_files_fail(case, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(CASES / case, ROOT)


@pytest.mark.parametrize("device, width", [(sizing.NFET, 0.42), (sizing.NFET, 2.0), (sizing.PFET, 5.0),
                                           (sizing.PFET, 8.0)])
def test_devices_use_the_table_of_their_width(device, width):
    tables = tables_or_fail()
    corner = design.Corner("tt", "tt", 1.8, 27)
    assert tables.get(device, corner, width).meta["w_um"] == width


# 2.5 um shares the 2 to 3 um model bin with the 2 um table, and 1.335 um lies in a bin with none
@pytest.mark.parametrize("width, message", [(2.5, "model bin 2 to 3 um"), (1.335, "model bin 1.26 to 1.68 um")])
def test_a_width_without_a_table_is_refused(width, message):
    tables = tables_or_fail()
    corner = design.Corner("tt", "tt", 1.8, 27)
    with pytest.raises(sizing.SizingError, match=f"corner tt: no tables of nfet_01v8 at W = {width:g} um "
                                                 rf"\({message}\)"):
        tables.get(sizing.NFET, corner, width)


# limits that the sizing enforces, each just inside and just past

@pytest.mark.parametrize("efficiency, passes", [(0.5, True), (0.4999, False)])
def test_weak_inversion_limit(efficiency, passes):
    if passes:
        sizing.check_weak_inversion(efficiency, "case")
    else:
        with pytest.raises(sizing.SizingError, match="weak-inversion limit"):
            sizing.check_weak_inversion(efficiency, "case")


@pytest.mark.parametrize("vrefi, passes", [(0.15, True), (0.1499, False), (0.35, True), (0.3501, False)])
def test_vrefi_window_limit(vrefi, passes):
    if passes:
        sizing.check_vrefi(vrefi, 0.1, 0.4, 0.05, "case")
    else:
        with pytest.raises(sizing.SizingError, match="not 50 mV inside its window"):
            sizing.check_vrefi(vrefi, 0.1, 0.4, 0.05, "case")


@pytest.mark.parametrize("output, passes", [(0.41, True), (0.4101, False)])
def test_phase1_swing_limit(output, passes):
    if passes:
        sizing.check_phase1_swing(output, 0.41, "case")
    else:
        with pytest.raises(sizing.SizingError, match="phase-1 output"):
            sizing.check_phase1_swing(output, 0.41, "case")


@pytest.mark.parametrize("check, at, past, message", [
    (sizing.check_supply, 10e-6, 10.01e-6, "above the 10 uA limit"),
    (sizing.check_phi3_window, 6e-6, 6.01e-6, "left when PHI3 falls"),
])
def test_limits_past_the_edge(check, at, past, message):
    limit = {"check_supply": 10e-6, "check_phi3_window": 6e-6}[check.__name__]
    check(at, limit, "case")
    with pytest.raises(sizing.SizingError, match=message):
        check(past, limit, "case")


def test_a1_target():
    sizing.check_a1(20000, 20000, "case")
    with pytest.raises(sizing.SizingError, match="below the target"):
        sizing.check_a1(19999, 20000, "case")


# the worst corner, picked from rows in both orders

def fake_rows(first, second):
    rows = []
    for name, factors in (("one", first), ("two", second)):
        row = sizing.Figures(design.Corner(name, "tt", 1.8, 27))
        for floor, (gbw, least) in zip(sizing.FLOORS, factors):
            gbw_key, floor_key = sizing.FLOORS[floor]
            row.values.setdefault(gbw_key, gbw)
            row.values[floor_key] = least
        rows.append(row)
    return rows


class Margin:
    def __getitem__(self, key):
        return {"settling.margin": 1.5}[key]


@pytest.mark.parametrize("order", [0, 1])
def test_binding_floor_in_both_orders(order):
    weak = ((300e3, 200e3), (400e3, 100e3), (400e3, 0.0))
    strong = ((900e3, 200e3), (900e3, 100e3), (900e3, 0.0))
    pair = (weak, strong) if order == 0 else (strong, weak)
    factor, floor, corner = sizing._required_current(Margin(), fake_rows(*pair), sizing.ALL_FLOORS)
    assert floor == "phase 2"
    assert corner == ("one" if order == 0 else "two")
    assert factor == pytest.approx(1.5 * 200 / 300)


def test_phase1_binds_when_its_floor_is_higher():
    rows = fake_rows(((900e3, 200e3), (400e3, 350e3), (400e3, 0.0)),
                     ((900e3, 200e3), (400e3, 100e3), (400e3, 360e3)))
    _, floor, corner = sizing._required_current(Margin(), rows, sizing.ALL_FLOORS)
    assert (floor, corner) == ("PHI3 window", "two")


@pytest.mark.parametrize("order", [0, 1])
def test_report_worst_in_both_orders(order):
    pair = fake_rows(((300e3, 200e3), (400e3, 100e3), (400e3, 0.0)), ((900e3, 200e3), (800e3, 150e3), (800e3, 0.0)))
    rows = pair if order == 0 else pair[::-1]
    least = report.worst(rows, "GBW phase 2 (kHz)", lambda values: values["gbw_phase2"])
    greatest = report.worst(rows, "eq. 7a floor (kHz)", lambda values: values["floor_phase1"])
    assert (least.corner.name, greatest.corner.name) == ("one", "two")
    assert "VREFI window high (V)" in report.LEAST and "VREFI window low (V)" not in report.LEAST


# the sizing of design/ia.toml

def test_every_floor_holds_its_margin_at_every_corner(sized):
    inputs, _, _, rows = sized
    margin = inputs["settling.margin"]
    for row in rows:
        for floor, (gbw, least) in sizing.FLOORS.items():
            assert row[gbw] >= 0.999 * margin * row[least], (row.corner.name, floor)


def test_binding_floor_sits_at_the_margin(sized):
    inputs, _, _, rows = sized
    floor, corner, margin = sizing.binding(inputs, rows)
    assert floor in sizing.FLOORS
    assert corner in {row.corner.name for row in rows}
    assert margin == pytest.approx(inputs["settling.margin"], rel=0.01)


def test_sizes_record_loads(sized, tmp_path):
    inputs, choice, reference, rows = sized
    path = tmp_path / "ia.sizes.toml"
    path.write_text(report.sizes_text(inputs, choice, reference, rows))
    loaded = sizes.load(path)
    assert set(loaded["cells"]) == {"ota", "bias", "switches", "bootstrap", "capacitors"}
    assert loaded["cells"]["ota"]["aux"]["units"] == sizing.MIRROR_RATIO * loaded["cells"]["ota"]["degeneration"]["units"]
    assert loaded["values"]["bias_current_na"] == pytest.approx(choice.current * 1e9, abs=1e-3)
    assert path.read_text().startswith("# generated by `lincds size ia`")


def test_vrefi_is_ptat(sized):
    inputs, _, _, rows = sized
    by_name = {row.corner.name: row for row in rows}
    cold, warm, hot = by_name["tt_1v62_m40c"], by_name["tt"], by_name["tt_1v62_125c"]
    assert cold["vrefi"] < warm["vrefi"] < hot["vrefi"]
    # the reference's VGS difference grows a little slower than absolute temperature
    assert hot["vrefi"] / cold["vrefi"] == pytest.approx((125 + ZERO_CELSIUS) / (-40 + ZERO_CELSIUS), rel=0.1)


def test_sampling_noise_by_hand(sized):
    inputs, _, _, rows = sized
    row = next(row for row in rows if row.corner.name == "ss_1v62_125c")
    # kT/C of the summing node at 125 C, high MIM corner, referred through a C
    unit = 0.5e-12 * 1.1284
    summing = 11 * unit + row["cin"] + 0.05e-12
    expected = 2 * BOLTZMANN * 398.15 * summing / (10 * unit) ** 2
    assert row["noise_sampling"] == pytest.approx(expected, rel=0.002)
    assert math.sqrt(row["noise_sampling"]) == pytest.approx(47e-6, rel=0.05)


def test_low_supply_limit_fails():
    tables_or_fail()
    inputs = design.load(CASES / "ia_low_supply.design.toml", ROOT)
    with pytest.raises(sizing.SizingError, match=r"no bias current that meets the settling floors stays "
                                                 r"under the supply limit: .* above the 3 uA limit"):
        sizing.size(inputs, TABLES)


# triode model against ngspice

def triode_against_ngspice(tmp_path, corner_name, section, gate, current, unit_width, units):
    tables = tables_or_fail()
    inputs = design.load(ROOT / "design" / "ia.toml", ROOT)
    corner = next(corner for corner in inputs.corners if corner.name == corner_name)
    length = 4.0
    table = tables.get(sizing.NFET, corner, unit_width)
    model = devices.triode(table, length, unit_width * units, current, gate, 0.0, devices.Notes(), "probe")
    kit = pdk.load("sky130")
    device = "\n".join(kit.instance_line(f"xprobe{index}", "d", "g", "0", "0", "nfet_01v8", unit_width, length)
                       for index in range(units))
    deck = (CASES / "triode_probe.spice").read_text().format(
        library=kit.model_library(), section=section, temp=corner.temp, gate=gate, device=device,
        current=current, units=units)
    log = spice.run(deck, tmp_path / corner_name)
    found = dict(re.findall(r"^(vds|gm|gds) = (\S+)$", log, re.MULTILINE))
    assert set(found) == {"vds", "gm", "gds"}, log[-2000:]
    return model, {key: float(value) for key, value in found.items()}


# one wide device, which checks the linear-region law below the tables' first VDS step
def test_triode_model_against_ngspice(tmp_path):
    model, simulated = triode_against_ngspice(tmp_path, "tt", "tt", 0.9, 1.0e-6, 4.0, 1)
    assert model["vds"] == pytest.approx(simulated["vds"], rel=0.05)
    assert model["gm"] == pytest.approx(simulated["gm"], rel=0.10)
    assert model["gds"] == pytest.approx(simulated["gds"], rel=0.10)


# Narrow devices carry about a fifth less current per um than the 5 um ones, so a
# 0.42 um unit is looked up in the tables of that width.
def test_narrow_triode_against_ngspice(tmp_path):
    model, simulated = triode_against_ngspice(tmp_path, "sf_1v62_m40c", "sf", 0.857, 0.8965e-6, 0.42, 12)
    assert model["vds"] == pytest.approx(simulated["vds"], rel=0.05)
    assert model["gm"] == pytest.approx(simulated["gm"], rel=0.10)
    assert model["gds"] == pytest.approx(simulated["gds"], rel=0.10)


# With the triode gates at VTRI, phase 2 must bind at the worst corner, so that an eq. 7b
# taken with T1 moves the current.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="lincds:miss:phase1_binds: with the PHI3 "
                   "switch's closing load in phase 1, eq. 7a binds at ff_1v98_m40c_rchigh")
def test_phase2_binds(sized):
    inputs, _, _, rows = sized
    assert sizing.binding(inputs, rows)[0] == "phase 2"


def test_vtri_meets_its_targets_at_every_corner(sized):
    _, _, _, rows = sized
    assert sizing.ratio_spread(rows) <= sizing.RATIO_SPREAD_MAX
    assert max(row["offset_eq3"] / row["offset_eq5"] for row in rows) <= sizing.OFFSET_BOUND_FACTOR
    for row in rows:
        assert row["phase1_output"] <= row["phase1_room"], row.corner.name


def test_vtri_is_the_diode_and_the_drop(sized):
    inputs, choice, reference, rows = sized
    tt = tt_row(sized)
    segments, _, value = reference.resistors["vtri"]
    assert tt["vtri"] - tt["vtri_diode"] == pytest.approx(choice.current * value, rel=1e-6)
    # the drop is PTAT: at 125 C it is about 398/300 of its 27 C value, times the resistor's coefficient
    hot = next(row for row in rows if row.corner.name == "tt_1v62_125c")
    ratio = (hot["vtri"] - hot["vtri_diode"]) / (tt["vtri"] - tt["vtri_diode"])
    assert ratio == pytest.approx(hot["current"] / tt["current"] * reference.resistor_factors[hot.corner.name])
    assert 1.2 < ratio < 1.5


def spread_rows(ratios, score=1.0):
    rows = []
    for index, ratio in enumerate(ratios):
        row = sizing.Figures(design.Corner(f"c{index}", "tt", 1.8, 27))
        row.values.update(ratio=ratio, offset_eq3=score, offset_eq5=1.0, a1=30000.0,
                          gbw_phase2=600e3, floor_phase2=200e3, gbw_phase1=600e3, floor_phase1=100e3,
                          floor_window=0.0)
        rows.append(row)
    return rows


@pytest.mark.parametrize("ratios", [(10.0, 15.0, 12.0), (15.0, 12.0, 10.0)])
def test_ratio_spread_in_both_orders(ratios):
    assert sizing.ratio_spread(spread_rows(ratios)) == pytest.approx(1.5)


class DropInputs:
    def __getitem__(self, key):
        return {"settling.margin": 1.5, "ota.a1_min": 20000.0}[key]


def test_drop_key_counts_each_target_just_past_its_limit():
    inside = sizing._drop_key(DropInputs(), spread_rows((10.0, 15.0), 2.0))
    assert inside[0] == 0
    assert sizing._drop_key(DropInputs(), spread_rows((10.0, 15.01), 2.0))[0] == 1
    assert sizing._drop_key(DropInputs(), spread_rows((10.0, 15.0), 2.001))[0] == 1
    phase1 = spread_rows((10.0, 15.0), 2.0)
    phase1[0].values["floor_phase1"] = 201e3
    assert sizing._drop_key(DropInputs(), phase1)[0] == 1


@pytest.mark.parametrize("order", [0, 1])
def test_drop_key_prefers_the_wider_margin_in_both_orders(order):
    # eq. 3 over eq. 5 of 1.8 and of 1.2 at the worst corner, both inside the factor of 2
    near, far = spread_rows((9.0, 9.0), 1.8), spread_rows((6.0, 6.0), 1.2)
    keys = [sizing._drop_key(DropInputs(), rows) for rows in ((near, far) if order == 0 else (far, near))]
    best = min(range(2), key=lambda index: keys[index])
    assert best == (1 if order == 0 else 0)


def test_hold_switch_pole_above_the_offset_loop(sized):
    _, _, _, rows = sized
    worst = min(rows, key=lambda row: row["hold_switch_pole"] / row["offset_loop_bandwidth"])
    assert worst["hold_switch_pole"] >= 3 * worst["offset_loop_bandwidth"], worst.corner.name


# hand calculations at tt, 27 C

def tt_row(sized):
    return next(row for row in sized[3] if row.corner.name == "tt")


def test_phase2_gbw_by_hand(sized):
    row = tt_row(sized)
    # mirror ratio 3 into S/H, ADC, wiring, CMFB unit and the feedback unit over the input units
    unit, cin = 0.5e-12, row["cin"]
    rest = 10 * unit + cin + 0.05e-12
    load = 2.0e-12 + 0.2e-12 + 0.1e-12 + 0.035e-12 + unit + unit * rest / (unit + rest)
    assert row["gbw_phase2"] == pytest.approx(3 * row["gm1"] / (2 * math.pi * load), rel=0.03)


def test_mirror_pole_by_hand(sized):
    row = tt_row(sized)
    m3, m11 = row["point"]["m3"], row["point"]["m11"]
    # diode degenerated by M11, against four 2/2 gates of about 20 fF each and the drains and wiring
    resistance = (1 + m3["gms"] / m11["gds"]) / m3["gm"]
    assert row["mirror_pole"] == pytest.approx(1 / (2 * math.pi * resistance * (4 * 20e-15 + 0.07e-12)), rel=0.1)


@pytest.mark.parametrize("gbw, pole", [(1e6, 1e6), (0.7e6, 3e6), (0.7e6, 1e12)])
def test_unity_gain_frequency(gbw, pole):
    frequency = sizing.unity_gain_frequency(gbw, pole)
    assert gbw / frequency / math.sqrt(1 + (frequency / pole) ** 2) == pytest.approx(1, rel=1e-9)
    if gbw == pole:
        # f^2 (1 + f^2) = 1 gives f^2 = (sqrt(5) - 1) / 2
        assert frequency == pytest.approx(0.786151 * pole, rel=1e-6)
    assert frequency <= gbw


def test_phase2_noise_by_hand(sized):
    row = tt_row(sized)
    # channel noise of the pair, 4 kT n gamma / gm per device with gamma between 1/2 and 2/3,
    # both sides, and the pair as 3/8 of the OTA's noise power
    pair = 2 * 4 * BOLTZMANN * 300.15 * row["point"]["m1"]["n"] * 0.6 / row["gm1"]
    density = pair / (3 / 8)
    expected = density * row["noise_gain"] * math.pi / 2 * row["gbw_phase2"] / 10 ** 2
    assert row["noise_phase2"] == pytest.approx(expected, rel=0.25)


def test_hold_ktc_by_hand(sized):
    row = tt_row(sized)
    summing = 11 * 0.5e-12 + row["cin"] + 0.05e-12
    expected = 2 * BOLTZMANN * 300.15 / (4 * 0.5e-12) / row["ratio"] ** 2 * (summing / 0.5e-12 / 10) ** 2
    assert row["noise_hold_ktc"] == pytest.approx(expected, rel=0.002)


# In weak inversion gm follows the current, so the mirror's small-signal gain is the
# ratio of what M6 gives to what each input device carries, near 3.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="lincds:miss:mirror_gain_cold: at -40 C the "
                   "tool's mirror gain is 6 to 7.4 % above the current ratio")
def test_mirror_gain_is_the_current_ratio_at_every_corner(sized):
    for row in sized[3]:
        point = row["point"]
        ratio = point["source_current"] / point["pair_current"]
        assert ratio == pytest.approx(sizing.MIRROR_RATIO, rel=0.1), row.corner.name
        assert point["mirror"] == pytest.approx(ratio, rel=0.06), row.corner.name


@pytest.mark.parametrize("vgs", [0.7, 0.9, 1.2])
@pytest.mark.parametrize("current", [0.3e-6, 1.3e-6, 4e-6])
def test_triode_both_ways_round(vgs, current):
    tables = tables_or_fail()
    table = tables.get(sizing.NFET, design.Corner("tt", "tt", 1.8, 27), 0.42)
    notes = devices.Notes()
    try:
        forward = devices.triode(table, 4.0, 5.04, current, vgs, 0.0, notes, "probe")
    except devices.DeviceError:
        return
    back = devices.triode_gate(table, 4.0, 5.04, current, forward["vds"], 0.0, notes, "probe")
    assert back["vgs"] == pytest.approx(vgs, abs=1e-3)
    assert back["gds"] == pytest.approx(forward["gds"], rel=1e-3)
    assert back["gm"] == pytest.approx(forward["gm"], rel=1e-3)


@pytest.mark.parametrize("current", [2.8e-6, 6.4e-6])
def test_triode_above_the_first_step_against_ngspice(tmp_path, current):
    model, simulated = triode_against_ngspice(tmp_path, "tt", "tt", 0.9, current, 4.0, 1)
    assert model["vds"] == pytest.approx(simulated["vds"], rel=0.05)
    assert model["gm"] == pytest.approx(simulated["gm"], rel=0.10)
    assert model["gds"] == pytest.approx(simulated["gds"], rel=0.10)


# The bias block's cascode diodes are sized from the cascode units by ratio and
# are not looked up, so they need no tables.
NOT_LOOKED_UP = {("bias", "ncascode_diode"), ("bias", "pcascode_diode")}


def test_every_drawn_transistor_width_has_tables(sized):
    inputs, choice, reference, _ = sized
    kit = pdk.load("sky130")
    for cell, group, device, w, _, _ in report.groups(inputs, choice, reference):
        if device in kit.TABLE_DEVICES and (cell, group) not in NOT_LOOKED_UP:
            assert any(math.isclose(w, width) for width in kit.TABLE_WIDTHS_UM[device]), (cell, group, w)


def test_no_point_is_taken_at_a_tables_edge(sized):
    _, _, reference, rows = sized
    notes = [note for row in rows for note in row.notes] + reference.startup["notes"]
    assert not [note for note in notes if "table's edge" in note]


def test_aux_gate_loads_the_phase1_output(sized):
    _, choice, _, _ = sized
    row = tt_row(sized)
    # the units of M13 in the linear region carry about Cox W L, 8.3 fF/um2
    units = sizing.MIRROR_RATIO * choice.triode_units
    assert row["point"]["m13"]["cgg"] == pytest.approx(units * 0.42 * choice.triode_length * 8.3e-15, rel=0.2)
    hold = 4 * 0.5e-12
    assert row["load_phase1"] == pytest.approx(hold + 0.5e-12 + 0.1e-12 + 0.035e-12 + row["point"]["m13"]["cgg"]
                                               + 0.04e-12, rel=0.01)


# bootstrapped switch

@pytest.mark.parametrize("ron, passes", [(1.4e6, True), (1.4001e6, False)])
def test_series_ron_limit(ron, passes):
    if passes:
        sizing.check_series_ron(ron, 1.4e6, "here")
    else:
        with pytest.raises(sizing.SizingError, match="1400 kOhm in series, above the 1400 kOhm"):
            sizing.check_series_ron(ron, 1.4e6, "here")


@pytest.mark.parametrize("candidates", [((0.42, 0.15), (0.84, 0.15), (0.42, 0.3)),
                                        ((0.42, 0.3), (0.84, 0.15), (0.42, 0.15))])
def test_pick_switch_takes_the_least_gate_that_meets_in_both_orders(candidates):
    assert sizing.pick_switch(candidates, lambda w, l: True) == (0.42, 0.15)
    # 0.84/0.15 and 0.42/0.3 have the same gate, and the narrower is taken
    assert sizing.pick_switch(candidates, lambda w, l: w * l > 0.07) == (0.42, 0.3)
    with pytest.raises(sizing.SizingError, match="no bootstrapped switch"):
        sizing.pick_switch(candidates, lambda w, l: False)


def test_boost_side_by_hand():
    # 25 fF beside it and a ratio of 0.9 ask 225 fF: (side + 0.15)^2 x 2 fF/um^2
    side = sizing.boost_side(25e-15, 0.9)
    assert side == pytest.approx(math.sqrt(225 / 2) - 0.15, abs=0.005)
    assert side >= math.sqrt(225 / 2) - 0.15


@pytest.mark.parametrize("parasitic, ratio, message", [
    (25e-15, 1.0, "not between 0 and 1"), (25e-15, 0.0, "not between 0 and 1"), (0.0, 0.9, "not positive"),
    (25e-15, 0.999, "above the kit's 30 um")])
def test_boost_side_refuses(parasitic, ratio, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.boost_side(parasitic, ratio)


def test_switch_meets_the_series_limit_and_the_boost_ratio(sized):
    inputs, choice, _, rows = sized
    limit = inputs["switches.series_max_mohm"] - inputs["switches.source_kohm"]
    assert max(row["ron_series"] for row in rows) <= limit
    tt = next(row for row in rows if row.corner.name == "tt")
    assert tt["boost_ratio"] == pytest.approx(inputs["switches.boost_ratio"], abs=0.005)
    # the Ron of every level is the bootstrapped device's, highest at the top of the range
    assert tt["ron_levels"][0] < tt["ron_levels"][1] < tt["ron_levels"][2]


# the pull-down pair of the bootstrapped switch and the OTA output model of its bench

@pytest.mark.parametrize("order", [1, -1])
def test_pick_pulldown_takes_the_narrowest_that_holds_at_every_corner(order):
    drives = {0.42: [2.4, 1.99][::order], 0.84: [4.1, 3.9][::order], 2.0: [9.0, 8.0][::order]}
    assert sizing.pick_pulldown(drives, 2.0) == 0.84
    drives[0.42] = [2.4, 2.0][::order]
    assert sizing.pick_pulldown(drives, 2.0) == 0.42


def test_pick_pulldown_refuses_when_none_holds():
    with pytest.raises(sizing.SizingError, match=r"at best 1\.90 times, 0\.84 um wide"):
        sizing.pick_pulldown({0.42: [1.5, 3.0], 0.84: [1.9, 2.5]}, 2.0)


def test_pulldown_beats_the_pass_device_at_every_corner(sized):
    inputs, choice, _, rows = sized
    assert choice.pulldown_width in sizing.PULLDOWN_WIDTHS_UM
    assert min(row["pulldown_drive"] for row in rows) >= sizing.PULLDOWN_DRIVE
    narrower = [width for width in sizing.PULLDOWN_WIDTHS_UM if width < choice.pulldown_width]
    tables = sizing.Tables(TABLES)
    if narrower:
        trial = replace(choice, pulldown_width=narrower[-1])
        drives = [sizing.pulldown_drive(tables, row.corner, trial, row["boost_ratio"], sizing.Notes())
                  for row in rows]
        assert min(drives) < sizing.PULLDOWN_DRIVE


def test_phase1_load_holds_the_closing_switch(sized):
    inputs, _, _, rows = sized
    row = tt_row(sized)
    closing = inputs["switches.closing_charge_fc"] / inputs["switches.closing_level_v"]
    assert row["switch_load"] == pytest.approx(closing)
    assert closing == pytest.approx(91.4e-15 / 0.739)
    without = row["load_phase1"] - closing
    assert without == pytest.approx(row["hold"] + inputs.unit * inputs["capacitors.cmfb_units"]
                                    + inputs["load.wiring_pf"] + inputs["load.ota_output_pf"]
                                    + row["point"]["m13"]["cgg"] + inputs["load.ota_aux_pf"])


def test_ota_output_model_by_hand(sized):
    inputs, _, _, rows = sized
    row = tt_row(sized)
    model = sizing.ota_output_model(inputs, rows)
    gm = row["point"]["gm_out"]
    # phase 2: 1/beta over gm, about 11.3 / 12.8 uS, under 1 MOhm
    assert model["ota_output_phase2_kohm"] == pytest.approx(row["noise_gain"] / gm / 1e3)
    assert 500 < model["ota_output_phase2_kohm"] < 1500
    assert model["ota_output_phase2_pf"] == pytest.approx((row["load_phase2"] - 2.2e-12) * 1e12, abs=0.05)
    assert model["ota_output_phase1_kohm"] == pytest.approx((1 + row["ratio"]) / gm / 1e3)
    assert model["ota_output_phase1_kohm"] > model["ota_output_phase2_kohm"]
    # the auxiliary gate sits beside C_H, on the switch's far side
    assert model["ota_output_phase1_pf"] == pytest.approx(
        (row["load_phase1"] - row["hold"] - row["aux_gate_load"] - row["switch_load"]) * 1e12)
    with pytest.raises(sizing.SizingError, match="no figures at tt"):
        sizing.ota_output_model(inputs, [r for r in rows if r.corner.name != "tt"])
