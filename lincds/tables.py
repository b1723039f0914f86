"""Build the gm/ID tables from batch ngspice sweeps, one deck per device and condition."""

import concurrent.futures
import gzip
import math
import os
import shutil
import time
from pathlib import Path

import numpy as np
import pandas as pd

from lincds import gmid, pdk, spice


class BuildError(RuntimeError):
    pass


PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vth", "vdsat",
              "vgs", "vds")
POSITIVE = ("id", "gm", "gds", "cgg", "vdsat")

# the OTA's mirror (4/4) and pair (20/2) at 0.25 uA, for the weak-inversion summary
WEAK_INVERSION = {"nfet_01v8": {"l_um": 4.0, "id_w": 62.5e-9}, "pfet_01v8": {"l_um": 2.0, "id_w": 12.5e-9}}
WEAK_INVERSION_VDS = 0.9


def steps(vdd, step):
    count = vdd / step
    if abs(count - round(count)) > 1e-9:
        raise BuildError(f"a step of {step:g} V does not divide {vdd:g} V")
    return round(count)


def gate_grid(kit, vdd):
    return np.arange(steps(vdd, kit.TABLE_VGS_STEP) + 1) * kit.TABLE_VGS_STEP


# VDS = 0 carries no drain current, so the sweep starts one step up
def drain_grid(kit, vdd):
    return np.arange(1, steps(vdd, kit.TABLE_VDS_STEP) + 1) * kit.TABLE_VDS_STEP


def bias_sources(polarity, vgs=0.0, vds=0.0, vsb=0.0, gate_ac=False):
    """Gate, drain and body sources that hold magnitudes: VGS, VDS and VSB, or VSG, VSD and VBS."""
    gate = f"dc {vgs:.9g} ac 1" if gate_ac else f"{vgs:.9g}"
    if polarity == "n":
        return [f"vg g 0 {gate}", f"vd d 0 {vds:.9g}", f"vb 0 b {vsb:.9g}"]
    return [f"vg 0 g {gate}", f"vd 0 d {vds:.9g}", f"vb b 0 {vsb:.9g}"]


def instance(width_index, length_index):
    return f"x{width_index}_{length_index}"


def deck(kit, device, corner, vdd, temp):
    """One deck for every width and length of the device, so that the models load once."""
    polarity = kit.DEVICES[device]["polarity"]
    widths = kit.TABLE_WIDTHS_UM[device]
    vgs_step, vds_step = kit.TABLE_VGS_STEP, kit.TABLE_VDS_STEP

    # a supply the steps do not divide is refused here
    for step in (vgs_step, vds_step):
        steps(vdd, step)
    listed = ", ".join(f"{width:g}" for width in widths)
    lines = [f"* gm/ID sweep of {device}, {corner}, {vdd:g} V, {temp:g} C, W = {listed} um",
             f".lib {kit.model_library()} {corner}",
             f".temp {temp:g}",
             ""]

    lines += bias_sources(polarity)
    for width_index, width in enumerate(widths):
        for length_index, length in enumerate(kit.TABLE_LENGTHS_UM):
            lines.append(kit.instance_line(instance(width_index, length_index), "d", "g", "0", "b", device,
                                           width, length))
    lines.append("")
    lines.append(".save v(g) v(d)")
    for width_index in range(len(widths)):
        for length_index in range(len(kit.TABLE_LENGTHS_UM)):
            vectors = " ".join(kit.op_vector(device, instance(width_index, length_index), name)
                               for name in PARAMETERS)
            lines.append(f".save {vectors}")

    lines += ["", ".control", "set filetype=binary"]
    for index, bias in enumerate(kit.body_biases(vdd)):
        lines += [f"alter vb dc = {bias:g}",
                  f"dc vg 0 {vdd:g} {vgs_step:g} vd {vds_step:g} {vdd:g} {vds_step:g}",
                  f"write bias{index}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _vector(raw, name, path):
    for key in (name, f"i({name})", f"v({name})"):
        if key in raw:
            return raw[key]
    raise BuildError(f"{path}: no vector {name}")


def sweeps(kit, vdd, folder):
    """The raw files of one deck, a (path, body bias, raw, VGS, VDS) for each body bias, each
    checked to cover the table grid."""
    gates, drains = gate_grid(kit, vdd), drain_grid(kit, vdd)
    expected_vgs, expected_vds = np.meshgrid(gates, drains)
    result = []
    for index, bias in enumerate(kit.body_biases(vdd)):
        path = Path(folder) / f"bias{index}.raw"
        raw = spice.read_raw(path)
        vgs, vds = np.abs(_vector(raw, "v(g)", path)), np.abs(_vector(raw, "v(d)", path))
        if vgs.size != expected_vgs.size or not (np.allclose(vgs, expected_vgs.ravel(), atol=1e-6)
                                                  and np.allclose(vds, expected_vds.ravel(), atol=1e-6)):
            raise BuildError(f"{path}: the sweep does not cover VGS 0 to {vdd:g} V and VDS "
                             f"{drains[0]:g} to {vdd:g} V on the table grid")
        result.append((path, bias, raw, vgs, vds))
    return result


def frame(kit, device, swept, width):
    """The table of one width from the sweeps of its deck: every length, body bias, VDS and VGS."""
    width = gmid.table_width(kit, device, width)
    width_index = kit.TABLE_WIDTHS_UM[device].index(width)
    pieces = []
    for path, bias, raw, vgs, vds in swept:
        for number, length in enumerate(kit.TABLE_LENGTHS_UM):
            values = {name: _vector(raw, kit.op_vector(device, instance(width_index, number), name), path)
                      for name in PARAMETERS}
            # the model reports p-type values as magnitudes too, so a sign is an error
            for name in POSITIVE:
                bad = ~(np.isfinite(values[name]) & (values[name] > 0))
                if bad.any():
                    first = int(np.flatnonzero(bad)[0])
                    raise BuildError(f"{path}: {name} of L = {length:g} um is {values[name][first]:g} "
                                     f"at VGS {vgs[first]:g} V, VDS {vds[first]:g} V")
            current = values["id"]

            # The model's gm, gds and capacitances belong to the device inside its source
            # and drain resistance. The drops across them give the terminal values, which
            # are several percent lower at short L in strong inversion: the resistance
            # degenerates gm, and the inner source follows the gate by gm Rs.
            source_resistance = (vgs - values["vgs"]) / current
            drain_resistance = (vds - values["vds"]) / current - source_resistance
            degeneration = 1 + (source_resistance * (values["gm"] + values["gmbs"] + values["gds"])
                                + drain_resistance * values["gds"])
            if not (np.isfinite(degeneration) & (degeneration > 1 - 1e-6)).all():
                raise BuildError(f"{path}: internal voltages of L = {length:g} um exceed the terminal ones")
            gm = values["gm"] / degeneration
            gate_source = values["cgso"] - values["cgs"]
            gate_drain = values["cgdo"] - values["cgd"]
            gate = (values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
                    - gm * (source_resistance * gate_source - drain_resistance * gate_drain))
            pieces.append(pd.DataFrame({
                "l_um": length, "vsb": bias,
                "vds": np.round(vds, 6), "vgs": np.round(vgs, 6),
                "id_w": current / width,
                "gm_id": gm / current,
                "gm_gds": values["gm"] / values["gds"],
                "ft": gm / (2 * math.pi * gate),
                "vth": values["vth"],
                "vdsat": values["vdsat"],
                "cgg_w": gate / width,
            }))
    table = pd.concat(pieces, ignore_index=True).sort_values(list(gmid.GRID), ignore_index=True)
    return table[list(gmid.COLUMNS)]


def write(table, path, header):
    """Write a table, gzipped when the name ends in .gz. The text is formatted in one
    piece and compressed at level 1, which costs little over writing it plain."""
    path = Path(path)
    values = table.to_numpy()
    row = ",".join(["%.6g"] * values.shape[1]) + "\n"
    text = header + "\n" + ",".join(table.columns) + "\n" + (row * len(values)) % tuple(values.ravel())
    data = gzip.compress(text.encode(), compresslevel=1) if path.suffix == ".gz" else text.encode()
    partial = path.with_name(path.name + ".part")
    try:
        partial.write_bytes(data)
        partial.replace(path)
    finally:
        partial.unlink(missing_ok=True)


def drive(kit, table, vdd):
    """ID/W at the shortest length with VGS = VDS = VDD and no body bias."""
    row = table[(table.l_um == min(kit.TABLE_LENGTHS_UM)) & (table.vsb == 0)
                & np.isclose(table.vgs, vdd) & np.isclose(table.vds, vdd)]
    if len(row) != 1:
        raise BuildError(f"no single full-drive point at {vdd:g} V")
    return float(row.id_w.iloc[0])


def build_one(kit_name, device, corner, vdd, temp, outdir):
    """Run the deck of one device and condition, and write the table of each of its widths."""
    kit = pdk.load(kit_name)
    start = time.monotonic()
    name = deck_name(device, corner, vdd, temp)
    folder = Path(outdir) / "runs" / name
    spice.run(deck(kit, device, corner, vdd, temp), folder)
    swept = sweeps(kit, vdd, folder)
    results = []
    for width in kit.TABLE_WIDTHS_UM[device]:
        table = frame(kit, device, swept, width)
        table_name = gmid.table_name(device, corner, vdd, temp, width)
        write(table, Path(outdir) / PARTIAL / f"{table_name}{gmid.SUFFIX}",
              gmid.header(kit_name, device, corner, vdd, temp, width))
        meta = {"kit": kit_name, "device": device, "corner": corner, "vdd": vdd, "temp": temp,
                "w_um": width}
        weak = WEAK_INVERSION[device]
        vgs_weak = gmid.Table(meta, table, table_name).lookup(weak["l_um"], WEAK_INVERSION_VDS,
                                                              id_w=weak["id_w"])["vgs"]
        results.append({"device": device, "corner": corner, "vdd": vdd, "temp": temp, "w_um": width,
                        "id_w_drive": drive(kit, table, vdd), "vgs_weak": vgs_weak})
    for raw in folder.glob("*.raw"):
        raw.unlink()
    seconds = time.monotonic() - start
    return [dict(result, seconds=seconds) for result in results]


def deck_name(device, corner, vdd, temp):
    return f"{device}_{corner}_{gmid.voltage_label(vdd)}_{gmid.temperature_label(temp)}"


# tables are written here and moved into place only when every sweep has succeeded
PARTIAL = "partial"
SUMMARY = "summary.csv"


def workers():
    return len(os.sched_getaffinity(0))


# Python buffers stdout when it is not a terminal, so a CI log would show the
# progress only at the end.
def progress(line):
    print(line, flush=True)


def build(outdir, kit_name="sky130", jobs=None, log=progress):
    """Every table of the kit, in parallel; all of them or none are left in outdir."""
    try:
        kit = pdk.load(kit_name)
    except pdk.KitError as error:
        raise BuildError(str(error)) from None
    outdir = Path(outdir)
    tasks = [(device, *condition) for device in kit.TABLE_DEVICES for condition in kit.table_conditions()]
    names = [gmid.table_name(device, *condition, width) for device, *condition in tasks
             for width in kit.TABLE_WIDTHS_UM[device]]
    outdir.mkdir(parents=True, exist_ok=True)
    for old in [outdir / f"{name}{gmid.SUFFIX}" for name in names] + [outdir / SUMMARY]:
        old.unlink(missing_ok=True)
    for folder in ("runs", PARTIAL):
        shutil.rmtree(outdir / folder, ignore_errors=True)
    (outdir / PARTIAL).mkdir()

    jobs = jobs or workers()
    log(f"tables: {len(tasks)} sweeps of {kit_name} for {len(names)} tables on {jobs} workers")
    start = time.monotonic()
    results, failures, done = [], [], 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build_one, kit_name, *task, outdir): task for task in tasks}
        for future in concurrent.futures.as_completed(futures):
            name = deck_name(*futures[future])
            done += 1
            try:
                result = future.result()
            except Exception as error:
                failures.append(f"{name}: {error}")
                log(f"tables: [{done}/{len(tasks)}] {name} FAILED: {error}")
                continue
            results += result
            log(f"tables: [{done}/{len(tasks)}] {name}, {len(result)} widths, {result[0]['seconds']:.1f} s")
    if failures:
        shutil.rmtree(outdir / PARTIAL)
        raise BuildError(f"{len(failures)} of {len(tasks)} sweeps failed, no table kept:\n  "
                         + "\n  ".join(failures))
    for name in names:
        (outdir / PARTIAL / f"{name}{gmid.SUFFIX}").replace(outdir / f"{name}{gmid.SUFFIX}")
    (outdir / PARTIAL).rmdir()
    log(f"tables: {len(names)} tables in {time.monotonic() - start:.0f} s")
    return results


def write_summary(results, path):
    """Full-drive current and weak-inversion gate voltage of each device at each condition."""
    summary = pd.DataFrame(results).drop(columns="seconds")
    summary = summary[summary.w_um == summary.groupby("device").w_um.transform("max")]
    summary = summary.sort_values(["device", "vdd", "temp", "id_w_drive"], ignore_index=True)
    path = Path(path)
    partial = path.with_name(path.name + ".part")
    weak = ", ".join(f"{device} L = {point['l_um']:g} um at {point['id_w'] * 1e9:g} nA/um"
                     for device, point in WEAK_INVERSION.items())
    with partial.open("w") as stream:
        stream.write("# generated by lincds tables from each device's widest table: id_w_drive is ID/W (A/um) at "
                     "the least L with VGS = VDS = VDD; "
                     f"vgs_weak is VGS (V) of {weak}, VDS = {WEAK_INVERSION_VDS:g} V; VSB = 0 and magnitudes throughout\n")
        summary.to_csv(stream, index=False, float_format="%.6g")
    partial.replace(path)
    return summary


def slowest(summary):
    """For each device, supply end and temperature end: the corner of least drive, of most
    drive, and of the largest weak-inversion gate voltage."""
    rows = []
    for (device, vdd, temp), group in summary.groupby(["device", "vdd", "temp"]):
        if len(group) < 2:
            continue
        by_drive = group.sort_values("id_w_drive")
        by_gate = group.sort_values("vgs_weak")
        rows.append((device, vdd, temp, by_drive.corner.iloc[0], by_drive.corner.iloc[-1], by_gate.corner.iloc[-1]))
    return rows
