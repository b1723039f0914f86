"""The three-phase clock of a design file, in seconds."""

from dataclasses import dataclass
from pathlib import Path

from lincds import tomlfile
from lincds.units import positive_number

US = 1e-6
NS = 1e-9
KEYS = ("period_us", "edge_ns", "gap_us", "phi2_us", "phi1_us", "phi3_us", "phi1d_us")
PHASES = ("PHI2", "PHI1", "PHI3", "PHI1D")


class ClockError(ValueError):
    pass


@dataclass(frozen=True)
class Clock:
    period: float
    edge: float
    gap: float
    phi2: float
    phi1: float
    phi3: float
    phi1d: float

    @property
    def t1(self):
        return self.phi1

    @property
    def t2(self):
        return self.phi2

    @property
    def sample_rate(self):
        return 1 / self.period

    @property
    def closing_gap(self):
        return self.period - self.phi2 - self.gap - self.phi1d

    def width(self, phase):
        return getattr(self, self._key(phase))

    def rise(self, phase):
        return 0.0 if self._key(phase) == "phi2" else self.phi2 + self.gap

    def fall(self, phase):
        return self.rise(phase) + self.width(phase)

    def duty(self, phase):
        return self.width(phase) / self.period

    @staticmethod
    def _key(phase):
        if phase not in PHASES:
            raise ClockError(f"unknown phase {phase!r} (known: {', '.join(PHASES)})")
        return phase.lower()


def from_table(table, where="clock"):
    if not isinstance(table, dict):
        raise ClockError(f"{where}: expected a table of {', '.join(KEYS)}")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise ClockError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(table.keys() - set(KEYS))
    if unknown:
        raise ClockError(f"{where}: unknown key {', '.join(unknown)}")

    values = {}
    for key in KEYS:
        value = table[key]
        if not positive_number(value):
            raise ClockError(f"{where}.{key}: expected a positive number, got {value!r}")
        values[key.rsplit("_", 1)[0]] = value * (NS if key.endswith("_ns") else US)
    clock = Clock(**values)
    edge = _picoseconds(clock.edge)

    for phase in PHASES:
        width = _picoseconds(clock.width(phase))
        if width >= _picoseconds(clock.period):
            raise ClockError(f"{where}: {phase} is {clock.width(phase) / US:g} us wide, a duty of "
                             f"{clock.duty(phase):.3g}, but the period is {clock.period / US:g} us")
        if width <= 2 * edge:
            raise ClockError(f"{where}: {phase} is {clock.width(phase) / NS:g} ns wide, not more "
                             f"than its two {clock.edge / NS:g} ns edges")

    # bottom-plate order: each switch opens only after the one before has fully opened
    falls = [_picoseconds(clock.fall(phase)) for phase in ("PHI1", "PHI3", "PHI1D")]
    if not falls[0] + edge < falls[1] < falls[2] - edge:
        raise ClockError(f"{where}: PHI1, PHI3 and PHI1D must fall in that order, more than one "
                         f"{clock.edge / NS:g} ns edge apart, got falls at "
                         f"{', '.join(f'{fall / 1e6:g}' for fall in falls)} us")

    for name, gap in (("gap after PHI2", clock.gap), ("gap before PHI2", clock.closing_gap)):
        if _picoseconds(gap) <= edge:
            raise ClockError(f"{where}: the {name} is {gap / US:.4g} us, not more than one "
                             f"{clock.edge / NS:g} ns edge, so the phases overlap")
    return clock


def _picoseconds(time):
    return round(time / 1e-12)


def load(path):
    path = Path(path)
    data = tomlfile.read(path, ClockError, "design file")
    if "clock" not in data:
        raise ClockError(f"{path}: no [clock] table")
    return from_table(data["clock"], f"{path}: clock")
