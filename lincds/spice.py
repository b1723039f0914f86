"""Batch ngspice runs, one thread each, and the binary raw files they write."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


# one thread for each run, so that parallel runs share the cores fairly
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

TIMEOUT_S = 600


def run(deck_text, folder, name="deck.spice", timeout=TIMEOUT_S):
    """Write a deck into its own folder, run ngspice in batch there and return the log."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / name}: ngspice did not finish in {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{folder / name}: ngspice exited with {result.returncode} "
                         f"(log in {folder / 'ngspice.log'})")
    for line in log.splitlines():
        if line.lstrip().lower().startswith(("error", "fatal")):
            raise SpiceError(f"{folder / name}: {line.strip()}")
    return log


def _header_value(lines, key, path):
    for line in lines:
        if line.startswith(key + ":"):
            return line.split(":", 1)[1].strip()
    raise SpiceError(f"{path}: raw file has no '{key}' line")


def read_raw(path):
    """Read a real-valued binary raw file into a dict of numpy arrays, one per vector."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: raw file not found")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    lines = data[:marker].decode("ascii", errors="replace").splitlines()
    if "complex" in _header_value(lines, "Flags", path):
        raise SpiceError(f"{path}: complex raw files are not read here")
    try:
        count = int(_header_value(lines, "No. Variables", path))
        points = int(_header_value(lines, "No. Points", path))
    except ValueError:
        raise SpiceError(f"{path}: garbled raw header") from None
    if "Variables:" not in lines:
        raise SpiceError(f"{path}: raw file has no variable list")
    first = lines.index("Variables:") + 1
    names = []
    for line in lines[first:first + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise SpiceError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    if len(names) != count:
        raise SpiceError(f"{path}: {len(names)} variables listed, header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path}: {len(body)} bytes of values, header says {count} x {points} doubles")
    values = np.frombuffer(body, dtype="<f8")
    return dict(zip(names, values.reshape(points, count).T.copy()))
