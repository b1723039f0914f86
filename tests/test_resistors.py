import ast
import math
import operator
import re
from pathlib import Path

import pytest

from lincds import spice
from lincds.pdk import sky130

DECK = Path(__file__).parent / "cases" / "resistor_probe.spice"

DEVICES = ("high_po", "xhigh_po")
TEMPERATURES = {"m40": -40.0, "27": 27.0, "125": 125.0}
HIGH_PO_W, HIGH_PO_L = 0.35, 50.0
SECTION_LEVELS = {"tt": "nominal", "hh": "high", "ll": "low"}

FIGURE = re.compile(r"\s*(x?high_po_\w+)\s*=(.*)")


def parse_figures(log):
    """Resistance in ohms of every device at every temperature, as {device: {temp: ohms}}."""
    figures = {device: {} for device in DEVICES}
    for line in log.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        device, _, label = name.rpartition("_")
        if device not in figures or label not in TEMPERATURES:
            raise ValueError(f"unknown figure in line {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"garbled figure in line {line!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"resistance is not a positive number in line {line!r}")
        if TEMPERATURES[label] in figures[device]:
            raise ValueError(f"{name} is printed twice")
        figures[device][TEMPERATURES[label]] = value
    missing = [f"{device}_{label}" for device in DEVICES for label, temp in TEMPERATURES.items()
               if temp not in figures[device]]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)} in the log")
    return figures


def deck(section):
    library = sky130.model_library().as_posix()
    return DECK.read_text().replace("{library}", library).replace("{section}", section)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    runs = {}
    for section in SECTION_LEVELS:
        folder = tmp_path_factory.mktemp(f"resistors_{section}")
        runs[section] = parse_figures(spice.run(deck(section), folder))
    return runs


def ratios(values):
    return {temp: values[temp] / values[27.0] for temp in (-40.0, 125.0)}


def high_po(temp, level="nominal"):
    return sky130.resistance("res_high_po", HIGH_PO_W, HIGH_PO_L, level=level, temp=temp, process="tt")


# kit coefficients of res_xhigh_po

BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
          ast.Div: operator.truediv, ast.Pow: operator.pow}
UNARY = {ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names, where):
    """Value of a SPICE parameter expression of numbers, names and + - * / **."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                pytest.fail(f"{where}: {text!r} uses {node.id}, which the test does not know")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in UNARY:
            return UNARY[type(node.op)](value(node.operand))
        pytest.fail(f"{where}: cannot evaluate {text!r}")
    try:
        tree = ast.parse(text.strip().strip("{}'\""), mode="eval")
    except SyntaxError:
        pytest.fail(f"{where}: cannot parse {text!r}")
    return value(tree.body)


def joined_lines(path):
    """Every statement with its continuation lines, and the file line it starts on."""
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def resistor_parameters(section):
    """The sheet resistances (sw_*_rs) that a section of the combined library includes."""
    library = sky130.model_library()
    include = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", library.read_text(),
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    name = include and re.search(r"^\.include\s+(\S*parameters_res_\w+\.spice)", include.group(1),
                                 re.MULTILINE | re.IGNORECASE)
    if not name:
        pytest.fail(f"{library}: no parameters_res_*.spice include in section {section}")
    path = library.parent / name.group(1)
    names = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\.param\s+(sw_\w+_rs)\s*=\s*(\{[^}]*\})", line, re.IGNORECASE)
        if match:
            # every corner section sets corner_factor to 1, and the Monte Carlo term is off
            names[match.group(1)] = evaluate(match.group(2), {"corner_factor": 1.0}, path)
    return names


def xhigh_body_coefficients(section):
    path = sky130.model_library().parent / "continuous" / "models_resistors.spice"
    if not path.is_file():
        pytest.fail(f"{path}: model file not found")
    lines = joined_lines(path)
    start = next((index for index, (_, line) in enumerate(lines)
                  if re.match(r"\.subckt\s+sky130_fd_pr__res_xhigh_po\b", line, re.IGNORECASE)), None)
    if start is None:
        pytest.fail(f"{path}: no subcircuit sky130_fd_pr__res_xhigh_po")
    for number, line in lines[start:]:
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            break
        if re.match(r"\.model\s+resbody\s+r\b", line, re.IGNORECASE):
            found = dict(re.findall(r"\b(tc1|tc2|tnom)\s*=\s*(\{[^}]*\}|\S+)", line, re.IGNORECASE))
            found = {key.lower(): text for key, text in found.items()}
            if set(found) != {"tc1", "tc2", "tnom"}:
                pytest.fail(f"{path}: model resbody of res_xhigh_po has no tc1, tc2 and tnom: {line!r}")
            names = resistor_parameters(section)
            where = f"{path}, resbody model of res_xhigh_po (line {number})"
            return {key: evaluate(text, names, where) for key, text in found.items()}
    pytest.fail(f"{path}: res_xhigh_po has no resbody model")


# figure parser

def log_with(**lines):
    figures = {f"{device}_{label}": f"{device}_{label} = {1000 + temp:g}"
               for device in DEVICES for label, temp in TEMPERATURES.items()}
    figures.update(lines)
    return "\n".join(["Doing analysis at TEMP = 27.000000", *figures.values()])


def test_figures_are_read():
    figures = parse_figures(log_with())
    assert figures["high_po"][-40.0] == 960.0
    assert figures["xhigh_po"][125.0] == 1125.0


@pytest.mark.parametrize("line, message", [
    ("high_po_27 = 50.7k", "garbled"), ("high_po_27 = ", "garbled"),
    ("high_po_27 = nan", "not a positive"), ("high_po_27 = -50710.4", "not a positive"),
    ("high_po_27 = 1027\nhigh_po_m45 = 50710.4", "unknown"),
])
def test_a_garbled_figure_fails(line, message):
    with pytest.raises(ValueError, match=message):
        parse_figures(log_with(high_po_27=line))


def test_a_missing_figure_fails():
    with pytest.raises(ValueError, match="no figure for xhigh_po_125 "):
        parse_figures(log_with(xhigh_po_125="xhigh_po_125 is missing"))


def test_a_repeated_figure_fails():
    with pytest.raises(ValueError, match="twice"):
        parse_figures(log_with(high_po_m40="high_po_m40 = 960\nhigh_po_m40 = 961"))


# res_high_po against the kit model

@pytest.mark.parametrize("section", SECTION_LEVELS)
def test_high_po_follows_the_kit_model(measured, section):
    level = SECTION_LEVELS[section]
    simulated = measured[section]["high_po"]
    model = {temp: high_po(temp, level) for temp in TEMPERATURES.values()}
    for temp, ohms in simulated.items():
        assert ohms == pytest.approx(model[temp], rel=5e-3), \
            f"{section} {temp:g} C: ngspice {ohms:.1f} ohm, kit model {model[temp]:.1f} ohm"
    for temp, ratio in ratios(simulated).items():
        expected = ratios(model)[temp]
        assert ratio == pytest.approx(expected, rel=2e-3), \
            f"{section} R({temp:g} C)/R(27 C): ngspice {ratio:.5f}, kit model {expected:.5f}"


@pytest.mark.parametrize("temp", TEMPERATURES.values())
def test_resistor_corner_moves_high_po(measured, temp):
    ohms = {section: measured[section]["high_po"][temp] for section in SECTION_LEVELS}
    assert ohms["hh"] > ohms["tt"] > ohms["ll"], f"{temp:g} C: {ohms}"
    for section, level in SECTION_LEVELS.items():
        model = high_po(temp, level)
        assert ohms[section] == pytest.approx(model, rel=5e-3), \
            f"{section} {temp:g} C: ngspice {ohms[section]:.1f} ohm, resistance(level={level!r}) {model:.1f} ohm"


# res_xhigh_po: the temperature coefficient ngspice drops

# This is a known ngspice behaviour and passes today. The body's r= holds v(t1,t2), so
# ngspice makes it a behavioural resistor, which ignores tc1 and tc2 of its model. We
# leave the head out of the kit ratios because it is 0.03 % of the total.
@pytest.mark.parametrize("section", SECTION_LEVELS)
def test_xhigh_po_loses_its_temperature_coefficient(measured, section):
    simulated = ratios(measured[section]["xhigh_po"])
    body = xhigh_body_coefficients(section)

    def factor(temp):
        delta = temp - body["tnom"]
        return 1 + body["tc1"] * delta + body["tc2"] * delta ** 2

    kit = {temp: factor(temp) / factor(27.0) for temp in simulated}
    figures = (f"{section}: tc1 {body['tc1']:.4g}, tc2 {body['tc2']:.4g}, tnom {body['tnom']:g} C; "
               + ", ".join(f"R({temp:g} C)/R(27 C) ngspice {simulated[temp]:.5f} kit {kit[temp]:.4f}"
                           for temp in simulated))
    for temp in simulated:
        assert simulated[temp] == pytest.approx(1.0, abs=1e-3), figures
        assert abs(kit[temp] - 1.0) > 0.05, figures
