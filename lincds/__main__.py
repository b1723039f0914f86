"""Command line of lincds."""

import argparse
import sys
from pathlib import Path

from lincds import sizes


def cmd_tcl(args):
    sizes.write_tcl(sizes.load(args.sizes), args.output)


def cmd_size(args):
    import time
    from lincds import design, report, sizing
    start = time.monotonic()
    inputs = design.load(args.design)
    choice, reference, rows = sizing.size(inputs, args.tables)
    seconds = time.monotonic() - start
    outdir = Path(args.outdir)
    sizes_path = outdir / f"{args.block}.sizes.toml"
    report.write(sizes_path, report.sizes_text(inputs, choice, reference))
    sizes.write_tcl(sizes.load(sizes_path), outdir / f"{args.block}.sizes.tcl")
    report.write(outdir / f"{args.block}.sizing.md", report.report_text(inputs, choice, reference, rows, seconds))
    floor, corner, margin = sizing.binding(inputs, rows)
    print(f"lincds size {args.block}: {choice.current * 1e9:.1f} nA per unit at tt, 27 C; the {floor} floor "
          f"binds at {corner} with margin {margin:.3f}; {len(rows)} corners in {seconds:.1f} s")
    return 0


def cmd_layout_devices(args):
    from lincds.layout import magic, ota
    design = sizes.load(args.sizes)
    magic.write(magic.devices_script(design["kit"], ota.unit_cells(design), args.outdir), args.script)


def cmd_layout_rings(args):
    from lincds.layout import magic, ota, place
    design = sizes.load(args.sizes)
    plan = ota.floorplan(design, args.devices)
    magic.write(magic.rings_script(place.ring_cells(plan), args.outdir), args.script)


def cmd_layout(args):
    from lincds.layout import ota, place
    design = sizes.load(args.sizes)
    plan = ota.floorplan(design, args.devices)
    files = sorted(Path(args.devices).glob("*.gds")) + sorted(Path(args.rings).glob("*.gds"))
    place.draw(plan, files, args.cell, ota.PORTS, args.output)


def cmd_tables(args):
    from lincds import plots, tables
    outdir = Path(args.outdir)
    results = tables.build(outdir, args.kit, args.jobs)
    summary = tables.write_summary(results, outdir / tables.SUMMARY)
    for device, vdd, temp, slow, fast, weak in tables.slowest(summary):
        print(f"tables: {device} at {vdd:g} V {temp:g} C: least drive {slow}, most drive {fast}, "
              f"largest weak-inversion VGS {weak}")
    for path in plots.write(outdir, args.kit):
        print(f"tables: plot {path}")


def cmd_tables_check(args):
    from lincds import tables_check
    rows = tables_check.survey(args.tables, args.rundir, args.kit) if args.survey \
        else tables_check.second_simulation(args.tables, args.rundir, args.kit)
    if not rows:
        raise tables_check.CheckError("no figure was compared")
    misses = 0
    print(f"{'device':15} {'L um':>5} {'gm/ID':>6} {'VGS V':>7} {'figure':7} {'table':>11} {'ngspice':>11} {'error':>7}")
    for device, length, target, vgs, figure, table, simulated, error, passed in rows:
        miss = not passed
        misses += miss
        print(f"{device:15} {length:5g} {target:6g} {vgs:7.4f} {figure:7} {table:11.5g} {simulated:11.5g} "
              f"{100 * error:+6.2f}%{'  MISS' if miss else ''}")
    if args.survey:
        print(f"tables-check: survey of {len(rows)} figures, {misses} beyond "
              f"{100 * tables_check.TOLERANCE:g} %")
        return 0
    low, high = tables_check.SLOPE_RANGE
    slopes = tables_check.slopes(args.tables, args.kit)
    if not slopes:
        raise tables_check.CheckError("no slope factor was taken")
    for device, corner, vdd, temp, length, n, passed in slopes:
        misses += not passed
        print(f"{device:10} {corner} {vdd:g} V {temp:g} C L = {length:g} um: n = {n:.3f} "
              f"(from the peak gm/ID, {low:g} to {high:g}){'' if passed else '  MISS'}")
    if misses:
        raise tables_check.CheckError(f"{misses} table figures miss their limits")
    print("tables-check: every figure within its limits")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lincds")
    commands = parser.add_subparsers(dest="command", required=True)

    tcl = commands.add_parser("tcl", help="write the Tcl sizes that xschem reads")
    tcl.add_argument("sizes")
    tcl.add_argument("output")
    tcl.set_defaults(run=cmd_tcl)

    size = commands.add_parser("size", help="size a block from its design file and the gm/ID tables")
    size.add_argument("block", choices=["ia"])
    size.add_argument("--design", default="design/ia.toml")
    size.add_argument("--tables", default="build/gmid")
    size.add_argument("--outdir", default="build/sizes")
    size.set_defaults(run=cmd_size)

    devices = commands.add_parser("layout-devices", help="write the Magic script for the unit devices")
    devices.add_argument("sizes")
    devices.add_argument("script")
    devices.add_argument("outdir")
    devices.set_defaults(run=cmd_layout_devices)

    rings = commands.add_parser("layout-rings", help="write the Magic script for the guard rings")
    rings.add_argument("sizes")
    rings.add_argument("devices")
    rings.add_argument("script")
    rings.add_argument("outdir")
    rings.set_defaults(run=cmd_layout_rings)

    layout = commands.add_parser("layout", help="place and wire the OTA")
    layout.add_argument("sizes")
    layout.add_argument("devices")
    layout.add_argument("rings")
    layout.add_argument("output")
    layout.add_argument("--cell", default="ota")
    layout.set_defaults(run=cmd_layout)

    build = commands.add_parser("tables", help="build the gm/ID tables from ngspice sweeps")
    build.add_argument("outdir")
    build.add_argument("--kit", default="sky130")
    build.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: usable cores)")
    build.set_defaults(run=cmd_tables)

    check = commands.add_parser("tables-check", help="compare the tables with a second simulation")
    check.add_argument("tables")
    check.add_argument("rundir")
    check.add_argument("--kit", default="sky130")
    check.add_argument("--survey", action="store_true",
                       help="compare at lengths between the grid points instead, and print only")
    check.set_defaults(run=cmd_tables_check)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    # every lincds error is a ValueError or a RuntimeError
    except (ValueError, RuntimeError, OSError) as error:
        print(f"lincds: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
