import json
import math
import re
from pathlib import Path

import pytest

from lincds import check
from lincds.__main__ import main

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
CORNERS = ["tt", "ss_1v62_125c", "sf_1v62_m40c", "fs_1v62_m40c", "ff_1v98_125c"]

PREDICTIONS = CASES / "ia.predictions.csv"
SIZES = FIXTURES / "ia.sizes.toml"
CAPTURED_DESIGN = CASES / "ia_captured.design.toml"
VALUES = FIXTURES / "values.csv"
REPORT = FIXTURES / "report.json"

GAIN, MAIN, AUX = 10, 5e-3, 1e-4

BOTH_LISTED = """
lincds:miss:offset_bound_ss_1v62_125c   eq. 3 is 2.7 times the eq. 5 bound here

lincds:miss:offset_bound_fs_1v62_m40c   eq. 3 is 3.5 times the eq. 5 bound here
"""


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text("ia:spec:gain*    the instrumentation amplifier is not built yet\n" + text)
    return path


# deviation limit, with the prediction above and below the simulation

@pytest.mark.parametrize("predicted, simulated, miss", [
    (1.2, 1.0, False),
    (1.1999, 1.0, False),
    (1.2001, 1.0, True),
    (0.8, 1.0, False),
    (0.8001, 1.0, False),
    (0.7999, 1.0, True),
    (1.0, 1.2499, False),
    (1.0, 1.2501, True),
])
def test_twenty_percent_on_both_sides(predicted, simulated, miss):
    assert check.Comparison("tt", "gbw", predicted, simulated).miss is miss


@pytest.mark.parametrize("predicted, simulated", [
    (0.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf), ("1.0", 1.0),
])
def test_nonpositive_deviation_inputs_fail(predicted, simulated):
    with pytest.raises(check.CheckError, match="is not a positive number"):
        check.deviation(predicted, simulated)


@pytest.mark.parametrize("first, second, corner, largest", [
    (1.10, 0.85, "ss", -0.15),
    (1.16, 0.85, "tt", 0.16),
])
@pytest.mark.parametrize("order", [0, 1])
def test_largest_deviation_in_both_orders(first, second, corner, largest, order):
    pair = [check.Comparison("tt", "gbw", first, 1.0), check.Comparison("ss", "gbw", second, 1.0)]
    worst = check.largest(pair if order == 0 else pair[::-1])
    assert worst.corner == corner
    assert worst.deviation == pytest.approx(largest)


def test_nothing_compared_fails():
    with pytest.raises(check.CheckError, match="no figure was compared"):
        check.largest([])


# offset bound at the factor of 2

def a3_at_ratio(a1, ratio, above_optimum):
    # With A3 = x sqrt(A1 main / aux), eq. 3 over eq. 5 is (1 + 1/a) (x + 1/x) / 2.
    total = 2 * ratio / (1 + 1 / GAIN)
    x = (total + math.sqrt(total * total - 4)) / 2
    return math.sqrt(a1 * MAIN / AUX) * (x if above_optimum else 1 / x)


@pytest.mark.parametrize("a1, above_optimum, a3_above_a1", [
    (100, True, True),
    (100, False, False),
    (20000, True, False),
    (20000, False, False),
])
@pytest.mark.parametrize("ratio, fails", [(2 * (1 - 1e-6), False), (2 * (1 + 1e-6), True)])
def test_factor_of_two(a1, above_optimum, a3_above_a1, ratio, fails):
    a3 = a3_at_ratio(a1, ratio, above_optimum)
    bound = check.offset_bound("tt", a1, a3, GAIN, MAIN, AUX)
    assert (a3 > a1) is a3_above_a1
    assert bound.eq3 == pytest.approx((1 + 1 / GAIN) * (MAIN / a3 + a3 / a1 * AUX), rel=1e-12)
    assert bound.eq5 == pytest.approx(2 * math.sqrt(MAIN * AUX / a1), rel=1e-12)
    assert bound.ratio == pytest.approx(ratio, rel=1e-9)
    assert bound.fails is fails


def test_exactly_twice_passes():
    assert not check.OffsetBound("tt", 1.0, 1.0, 12e-6, 6e-6).fails
    assert check.OffsetBound("tt", 1.0, 1.0, 12.0001e-6, 6e-6).fails


@pytest.mark.parametrize("order", [0, 1])
def test_largest_ratio_in_both_orders(order):
    pair = [check.OffsetBound("tt", 1.0, 1.0, 9e-6, 6e-6), check.OffsetBound("ss", 1.0, 1.0, 15e-6, 6e-6)]
    assert check.largest_ratio(pair if order == 0 else pair[::-1]).corner == "ss"


# predictions, values and report

@pytest.mark.parametrize("old, new, message", [
    ("supply_ua,current_na", "supply_ua", "expected the header"),
    ("\ntt,611284,39089.2,", "\ntt,611284,", "cannot read the row 'tt,611284,1655"),
    ("\nff_1v98_125c,", "\nff_1v98_125c_x,", "no prediction at ff_1v98_125c"),
    ("\nss_1v62_m40c,", "\ntt,", "corner tt appears a second time"),
    ("611284", "611 kHz", "gbw_hz at tt: '611 kHz' is not a number"),
    ("611284", "0", "gbw_hz at tt: '0' is not a positive number"),
    ("611284", "nan", "gbw_hz at tt: 'nan' is not a positive number"),
])
def test_bad_predictions_fail(tmp_path, old, new, message):
    with pytest.raises(check.CheckError, match=message):
        check.read_predictions(edited(tmp_path, PREDICTIONS, old, new), CORNERS)


def test_missing_predictions_fail(tmp_path):
    with pytest.raises(check.CheckError, match="predictions file not found"):
        check.read_predictions(tmp_path / "ia.predictions.csv", CORNERS)


def test_values_read_the_rows_of_the_ota_bench():
    values = check.read_values(VALUES, CORNERS)
    assert list(values) == CORNERS
    assert values["tt"] == {"ota_a1": 37610.82, "ota_gbw": 591122.4, "ota_a3": 1671.432,
                            "ota_a1_over_a3": 22.50216, "ota_supply": 1.5513779262,
                            "ota_bias_current": 196.20472099}


@pytest.mark.parametrize("old, new, message", [
    ("ota_gbw,tt,591122.4,Hz,layout", "ota_gbw,tt,591122.4,Hz,schematic",
     "ota_gbw at tt comes from the 'schematic' netlist, not the extracted layout"),
    ("ota_a1,fs_1v62_m40c,25967.92,,layout\n", "", "no ota_a1 at fs_1v62_m40c"),
    ("ota_a3,fs_1v62_m40c,1039.711,,layout\n", "", "no ota_a3 at fs_1v62_m40c"),
    ("ota_bias_current,ff_1v98_125c,283.73339781,nA,layout\n", "", "no ota_bias_current at ff_1v98_125c"),
    ("25967.92", "25967.92.1", "ota_a1 at fs_1v62_m40c: '25967.92.1' is not a number"),
    ("1.5513779262", "-1.5513779262", "ota_supply at tt: '-1.5513779262' is not a positive number"),
    ("ota_a1,tt,37610.82,,layout", "ota_a1,tt,37610.82,,layout\nota_a1,tt,37610.82,,layout",
     "ota_a1 at tt appears a second time"),
    ("ota_a1,tt,37610.82,,layout", "ota_a1,tt,37610.82,layout", "cannot read the row of ota_a1"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "expected the columns"),
])
def test_bad_values_fail(tmp_path, old, new, message):
    with pytest.raises(check.CheckError, match=message):
        check.read_values(edited(tmp_path, VALUES, old, new), CORNERS)


def test_missing_values_fail(tmp_path):
    with pytest.raises(check.CheckError, match="sign-off values not found"):
        check.read_values(tmp_path / "values.csv", CORNERS)


def write_report(tmp_path, change):
    report = json.loads(REPORT.read_text())
    change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_report_of_these_sizes_passes(tmp_path):
    check.check_report(REPORT, SIZES)
    check.check_report(write_report(tmp_path, lambda report: None), SIZES)


def test_report_of_other_sizes_fails(tmp_path):
    sizes = tmp_path / "ia.sizes.toml"
    sizes.write_text(SIZES.read_text().replace("bias_current_na = 196.999", "bias_current_na = 197.5"))
    with pytest.raises(check.CheckError, match="made from other sizes"):
        check.check_report(REPORT, sizes)


@pytest.mark.parametrize("change, message", [
    (lambda report: report["checks"].pop("spec"), "the run has no spec check"),
    (lambda report: report.pop("checks"), "the run has no spec check"),
    (lambda report: report["inputs"].pop("build/sizes/ia.sizes.toml"), "no hash of build/sizes/ia.sizes.toml"),
])
def test_incomplete_report_fails(tmp_path, change, message):
    with pytest.raises(check.CheckError, match=message):
        check.check_report(write_report(tmp_path, change), SIZES)


def test_garbled_or_missing_report_fails(tmp_path):
    with pytest.raises(check.CheckError, match="not valid JSON"):
        check.check_report(edited(tmp_path, REPORT, '"inputs"', "inputs"), SIZES)
    with pytest.raises(check.CheckError, match="sign-off report not found"):
        check.check_report(tmp_path / "none.json", SIZES)
    with pytest.raises(check.CheckError, match="sizes file not found"):
        check.check_report(REPORT, tmp_path / "ia.sizes.toml")


# pending rows

def test_pending_rows_are_read(tmp_path):
    rows = check.read_pending(pending(tmp_path, BOTH_LISTED), check.OFFSET_ROW)
    assert list(rows) == ["lincds:miss:offset_bound_ss_1v62_125c", "lincds:miss:offset_bound_fs_1v62_m40c"]
    assert check.read_pending(pending(tmp_path, BOTH_LISTED), check.PREDICTION_ROW) == {}


def test_pending_row_without_reason_fails(tmp_path):
    with pytest.raises(check.CheckError, match="lincds:miss:offset_bound_tt gives no reason"):
        check.read_pending(pending(tmp_path, "lincds:miss:offset_bound_tt   \n"), check.OFFSET_ROW)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(check.CheckError, match="pending list not found"):
        check.read_pending(tmp_path / "pending", check.OFFSET_ROW)


# the commands on the captured files

@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run_check(tmp_path, rows="", predictions=PREDICTIONS, values=VALUES, report=REPORT):
    return main(["check", "ia", "--predictions", str(predictions), "--sizes", str(SIZES),
                 "--values", str(values), "--report", str(report), "--pending", str(pending(tmp_path, rows))])


def run_offset_bound(tmp_path, rows="", values=VALUES, report=REPORT):
    return main(["offset-bound", "ia", "--values", str(values), "--report", str(report), "--sizes", str(SIZES),
                 "--design", str(CAPTURED_DESIGN), "--pending", str(pending(tmp_path, rows))])


# A3 raised at two corners, so that eq. 3 passes twice the eq. 5 bound there
def raised_a3(tmp_path):
    values = edited(tmp_path, VALUES, "ota_a3,ss_1v62_125c,1946.478,", "ota_a3,ss_1v62_125c,7785.9,")
    return edited(tmp_path, values, "ota_a3,fs_1v62_m40c,1039.711,", "ota_a3,fs_1v62_m40c,4158.8,")


def test_check_passes_on_the_captured_run(at_root, tmp_path, capsys):
    assert run_check(tmp_path) == 0
    out = capsys.readouterr().out
    assert "tt           gbw         Hz    6.1128e+05  5.9112e+05    +3.41 %\n" in out
    assert "largest deviation of current: -3.84 % at ff_1v98_125c\n" in out
    assert out.endswith("lincds check ia: 6 figures at 5 corners, largest deviation +10.1 % "
                        "(a1 at fs_1v62_m40c), within 20 %\n")
    assert "MISS" not in out and "listed" not in out


def test_check_fails_on_an_unlisted_miss(at_root, tmp_path, capsys):
    predictions = edited(tmp_path, PREDICTIONS, "tt,611284", "tt,800000")
    assert run_check(tmp_path, predictions=predictions) == 1
    output = capsys.readouterr()
    assert "+35.34 %  MISS" in output.out
    assert "lincds: gbw at tt deviates +35.3 % from the simulation, beyond 20 %" in output.err


def test_check_fails_below_the_simulation(at_root, tmp_path, capsys):
    values = edited(tmp_path, VALUES, "ota_a3,tt,1671.432,", "ota_a3,tt,2100,")
    assert run_check(tmp_path, values=values) == 1
    assert "lincds: a3 at tt deviates -21.2 % from the simulation, beyond 20 %" in capsys.readouterr().err


def test_listed_miss_passes_the_check(at_root, tmp_path, capsys):
    predictions = edited(tmp_path, PREDICTIONS, "tt,611284", "tt,800000")
    assert run_check(tmp_path, "lincds:miss:prediction_gbw_tt   a miss planted by the test\n",
                     predictions=predictions) == 0
    out = capsys.readouterr().out
    assert "+35.34 %  listed" in out and "MISS" not in out
    assert out.endswith("largest deviation +35.3 % (gbw at tt), 1 listed beyond 20 %\n")


@pytest.mark.parametrize("row, message", [
    ("lincds:miss:prediction_a3_tt   a reason",
     r"lincds:miss:prediction_a3_tt is listed in .*, but a3 at tt deviates only -1.0 %; drop the row"),
    ("lincds:miss:prediction_a3_ss_1v62_m40c   a reason", "names no figure at a CI corner; drop the row"),
    ("lincds:miss:prediction_a3_tt", "lincds:miss:prediction_a3_tt gives no reason"),
])
def test_bad_listed_rows_fail_the_check(at_root, tmp_path, capsys, row, message):
    assert run_check(tmp_path, row + "\n") == 1
    assert re.match("lincds: .*" + message, capsys.readouterr().err)


@pytest.mark.parametrize("name", ["predictions", "values", "report"])
def test_check_fails_without_an_input(at_root, tmp_path, capsys, name):
    assert run_check(tmp_path, **{name: tmp_path / "none"}) == 1
    assert "not found" in capsys.readouterr().err


def test_check_fails_on_values_from_the_schematic(at_root, tmp_path, capsys):
    values = edited(tmp_path, VALUES, "ota_a1,sf_1v62_m40c,25362.29,,layout", "ota_a1,sf_1v62_m40c,25362.29,,schematic")
    assert run_check(tmp_path, values=values) == 1
    assert "not the extracted layout" in capsys.readouterr().err


def test_check_fails_on_a_run_of_other_sizes(at_root, tmp_path, capsys):
    report = write_report(tmp_path, lambda report: report["inputs"].update({"build/sizes/ia.sizes.toml": "0" * 64}))
    assert run_check(tmp_path, report=report) == 1
    assert "made from other sizes" in capsys.readouterr().err


def test_offset_bound_passes_on_the_captured_run(at_root, tmp_path, capsys):
    assert run_offset_bound(tmp_path) == 0
    out = capsys.readouterr().out
    assert "tt               37611    1671.4   22.50    13.067    10.313   1.27\n" in out
    assert out.endswith("lincds offset-bound ia: eq. 3 within twice the eq. 5 bound at 5 of 5 corners, "
                        "largest ratio 1.36 at ss_1v62_125c\n")


def test_offset_bound_fails_above_twice_the_bound(at_root, tmp_path, capsys):
    assert run_offset_bound(tmp_path, values=raised_a3(tmp_path)) == 1
    output = capsys.readouterr()
    assert "ss_1v62_125c     39355    7785.9    5.05    44.230    10.082   4.39  MISS\n" in output.out
    assert output.err == ("lincds: offset bound: at ss_1v62_125c eq. 3 gives 44.2 uV, which is more than twice "
                          "the eq. 5 bound of 10.1 uV (4.39 times); offset bound: at fs_1v62_m40c eq. 3 gives "
                          "36.6 uV, which is more than twice the eq. 5 bound of 12.4 uV (2.95 times)\n")


def test_offset_bound_passes_with_both_corners_listed(at_root, tmp_path, capsys):
    assert run_offset_bound(tmp_path, BOTH_LISTED, values=raised_a3(tmp_path)) == 0
    out = capsys.readouterr().out
    assert out.count("  listed\n") == 2 and "MISS" not in out
    assert "is more than twice" not in out
    assert ("offset bound: at fs_1v62_m40c eq. 3 is 2.95 times the eq. 5 bound, a listed miss "
            "(lincds:miss:offset_bound_fs_1v62_m40c)\n") in out
    assert out.endswith("lincds offset-bound ia: eq. 3 within twice the eq. 5 bound at 3 of 5 corners, "
                        "2 listed beyond it, largest ratio 4.39 at ss_1v62_125c\n")


def test_offset_bound_fails_at_an_unlisted_corner(at_root, tmp_path, capsys):
    assert run_offset_bound(tmp_path, BOTH_LISTED.splitlines()[1] + "\n", values=raised_a3(tmp_path)) == 1
    err = capsys.readouterr().err
    assert "at fs_1v62_m40c eq. 3 gives 36.6 uV, which is more than twice the eq. 5 bound" in err
    assert "ss_1v62_125c" not in err


@pytest.mark.parametrize("row, message", [
    ("lincds:miss:offset_bound_tt   a reason",
     "lincds:miss:offset_bound_tt is listed in .*, but eq. 3 at tt is only 1.27 times the eq. 5 bound; drop the row"),
    ("lincds:miss:offset_bound_ss_1v62_m40c   a reason", "names no CI corner; drop the row"),
    ("lincds:miss:offset_bound_tt", "lincds:miss:offset_bound_tt gives no reason"),
])
def test_bad_listed_rows_fail_the_offset_bound(at_root, tmp_path, capsys, row, message):
    assert run_offset_bound(tmp_path, BOTH_LISTED + row + "\n", values=raised_a3(tmp_path)) == 1
    assert re.match("lincds: .*" + message, capsys.readouterr().err)


@pytest.mark.parametrize("old, new, message", [
    ("ota_a3,fs_1v62_m40c,1039.711,,layout\n", "", "no ota_a3 at fs_1v62_m40c"),
    ("1039.711", "nan", "ota_a3 at fs_1v62_m40c: 'nan' is not a positive number"),
    ("ota_a1,tt,37610.82,,layout", "ota_a1,tt,37610.82,,schematic", "not the extracted layout"),
])
def test_offset_bound_fails_on_bad_values(at_root, tmp_path, capsys, old, new, message):
    assert run_offset_bound(tmp_path, values=edited(tmp_path, VALUES, old, new)) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [("values", "sign-off values not found"),
                                           ("report", "sign-off report not found")])
def test_offset_bound_fails_without_an_input(at_root, tmp_path, capsys, name, message):
    assert run_offset_bound(tmp_path, **{name: tmp_path / "none"}) == 1
    assert message in capsys.readouterr().err


def test_offset_bound_fails_on_a_run_of_other_sizes(at_root, tmp_path, capsys):
    report = write_report(tmp_path, lambda report: report["inputs"].update({"build/sizes/ia.sizes.toml": "0" * 64}))
    assert run_offset_bound(tmp_path, report=report) == 1
    assert "made from other sizes" in capsys.readouterr().err


def test_offset_bound_fails_without_a_design_file(at_root, tmp_path, capsys):
    assert main(["offset-bound", "ia", "--design", str(tmp_path / "ia.toml"),
                 "--pending", str(pending(tmp_path, BOTH_LISTED))]) == 1
    assert "design file not found" in capsys.readouterr().err
