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
    report.write(sizes_path, report.sizes_text(inputs, choice, reference, rows))
    sizes.write_tcl(sizes.load(sizes_path), outdir / f"{args.block}.sizes.tcl")
    report.write(outdir / f"{args.block}.sizing.md", report.report_text(inputs, choice, reference, rows, seconds))
    report.write(outdir / f"{args.block}.predictions.csv", report.predictions_text(rows))
    floor, corner, margin = sizing.binding(inputs, rows)
    print(f"lincds size {args.block}: {choice.current * 1e9:.1f} nA per unit at tt, 27 C; the {floor} floor "
          f"binds at {corner} with margin {margin:.3f}; {len(rows)} corners in {seconds:.1f} s")
    return 0


def cmd_layout_devices(args):
    from lincds.layout import cells, magic
    design = sizes.load(args.sizes)
    units = [unit for _, unit_cells, _ in cells().values() for unit in unit_cells(design)]
    magic.write(magic.devices_script(design["kit"], units, args.outdir), args.script)


def cmd_layout_rings(args):
    from lincds.layout import cells, magic, place
    design = sizes.load(args.sizes)
    plans = [floorplan(design, args.devices) for _, _, floorplan in cells().values()]
    magic.write(magic.rings_script(place.ring_cells(*plans), args.outdir), args.script)


def cmd_layout(args):
    from lincds.layout import cells, place
    design = sizes.load(args.sizes)
    ports, _, floorplan = cells()[args.cell]
    plan = floorplan(design, args.devices)
    files = sorted(Path(args.devices).glob("*.gds")) + sorted(Path(args.rings).glob("*.gds"))
    place.draw(plan, files, args.cell, ports, args.output)


def cmd_wells(args):
    from lincds.layout import bootstrap, magic
    magic.write(bootstrap.wells_tcl(bootstrap.well_junctions(args.gds)), args.output)


def cmd_layout_bias(args):
    from lincds.layout import bias
    bias.join(args.core, args.startup, args.output)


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


def cmd_check(args):
    from lincds import check, design
    inputs = design.load(args.design)
    corners = [corner.name for corner in inputs.ci_corners]
    comparisons = check.predictions(args.predictions, args.sizes, args.values, args.report, corners)
    pending = check.read_pending(args.pending, check.PREDICTION_ROW)
    misses = {comparison.row: comparison for comparison in comparisons if comparison.miss}
    unlisted, stale = check.sort_misses(misses, pending)
    limit = f"{100 * check.LIMIT:g} %"

    width = max(len("corner"), *(len(corner) for corner in corners))
    print(f"{'corner':{width}} {'figure':11} {'unit':4} {'predicted':>11} {'simulated':>11} {'deviation':>10}")
    for comparison in comparisons:
        mark = "" if not comparison.miss else "  listed" if comparison.row in pending else "  MISS"
        print(f"{comparison.corner:{width}} {comparison.figure:11} {check.FIGURES[comparison.figure][2]:4} "
              f"{comparison.predicted:11.5g} {comparison.simulated:11.5g} "
              f"{100 * comparison.deviation:+8.2f} %{mark}")
    for figure in check.FIGURES:
        worst = check.largest([comparison for comparison in comparisons if comparison.figure == figure])
        print(f"largest deviation of {figure}: {100 * worst.deviation:+.2f} % at {worst.corner}")

    problems = [f"{misses[key].figure} at {misses[key].corner} deviates {100 * misses[key].deviation:+.1f} % "
                f"from the simulation, beyond {limit}, and is not listed in {args.pending}" for key in unlisted]
    compared = {comparison.row: comparison for comparison in comparisons}
    for key in stale:
        if key in compared:
            problems.append(f"{key} is listed in {args.pending}, but {compared[key].figure} at "
                            f"{compared[key].corner} deviates only {100 * compared[key].deviation:+.1f} %; "
                            f"drop the row")
        else:
            problems.append(f"{key} in {args.pending} names no figure at a CI corner; drop the row")
    if problems:
        raise check.CheckError("; ".join(problems))

    worst = check.largest(comparisons)
    verdict = f"{len(misses)} listed beyond {limit}" if misses else f"within {limit}"
    print(f"lincds check ia: {len(check.FIGURES)} figures at {len(corners)} corners, largest deviation "
          f"{100 * worst.deviation:+.1f} % ({worst.figure} at {worst.corner}), {verdict}")
    return 0


def cmd_offset_bound(args):
    from lincds import check, design
    bounds = check.offset_bounds(args.values, args.report, design.load(args.design), args.sizes)
    pending = check.read_pending(args.pending, check.OFFSET_ROW)
    fails = {bound.row: bound for bound in bounds if bound.fails}
    unlisted, stale = check.sort_misses(fails, pending)

    width = max(len("corner"), *(len(bound.corner) for bound in bounds))
    print(f"{'corner':{width}} {'A1':>9} {'A3':>9} {'A1/A3':>7} {'eq. 3 uV':>9} {'eq. 5 uV':>9} {'ratio':>6}")
    for bound in bounds:
        mark = "" if not bound.fails else "  listed" if bound.row in pending else "  MISS"
        print(f"{bound.corner:{width}} {bound.a1:9.5g} {bound.a3:9.5g} {bound.a1 / bound.a3:7.2f} "
              f"{bound.eq3 * 1e6:9.3f} {bound.eq5 * 1e6:9.3f} {bound.ratio:6.2f}{mark}")
    for key in pending:
        if key in fails:
            print(f"offset bound: at {fails[key].corner} eq. 3 is {fails[key].ratio:.2f} times the eq. 5 "
                  f"bound, a listed miss ({key})")

    problems = [fails[key].message() for key in unlisted]
    corners = {bound.row: bound for bound in bounds}
    for key in stale:
        if key in corners:
            problems.append(f"{key} is listed in {args.pending}, but eq. 3 at {corners[key].corner} is only "
                            f"{corners[key].ratio:.2f} times the eq. 5 bound; drop the row")
        else:
            problems.append(f"{key} in {args.pending} names no CI corner; drop the row")
    if problems:
        raise check.CheckError("; ".join(problems))

    worst = check.largest_ratio(bounds)
    listed = f", {len(fails)} listed beyond it" if fails else ""
    print(f"lincds offset-bound ia: eq. 3 within twice the eq. 5 bound at {len(bounds) - len(fails)} of "
          f"{len(bounds)} corners{listed}, largest ratio {worst.ratio:.2f} at {worst.corner}")
    return 0


def cmd_stress(args):
    from lincds import stress
    instances = {}
    for item in args.instance:
        name, _, ports = item.partition(":")
        if not name or not ports:
            raise stress.StressError(f"instance '{item}' is not NAME:PORT=vector,...")
        instances[name] = ports
    for line in stress.run(args.netlist, args.cell, args.waves, instances, args.ports, args.supply, args.exempt,
                           args.edges):
        print(line)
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

    layout = commands.add_parser("layout", help="place and wire a cell")
    layout.add_argument("sizes")
    layout.add_argument("devices")
    layout.add_argument("rings")
    layout.add_argument("output")
    layout.add_argument("--cell", default="ota", choices=["ota", "bias_core", "bias_startup", "bootstrap_switch"])
    layout.set_defaults(run=cmd_layout)

    joined = commands.add_parser("layout-bias", help="join bias_core and bias_startup into the cell bias")
    joined.add_argument("core")
    joined.add_argument("startup")
    joined.add_argument("output")
    joined.set_defaults(run=cmd_layout_bias)

    wells = commands.add_parser("wells", help="area and perimeter of bootstrap_switch's wells, for its bench")
    wells.add_argument("gds")
    wells.add_argument("output")
    wells.set_defaults(run=cmd_wells)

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

    predicted = commands.add_parser("check", help="compare the sizing's predictions with the sign-off run's OTA bench")
    predicted.add_argument("block", choices=["ia"])
    predicted.add_argument("--predictions", default="build/sizes/ia.predictions.csv")
    predicted.add_argument("--sizes", default="build/sizes/ia.sizes.toml")
    predicted.add_argument("--values", default="build/signoff/ia/spec/values.csv")
    predicted.add_argument("--report", default="build/signoff/ia/report.json")
    predicted.add_argument("--design", default="design/ia.toml")
    predicted.add_argument("--pending", default="signoff/pending")
    predicted.set_defaults(run=cmd_check)

    bound = commands.add_parser("offset-bound", help="compare eq. 3 from the simulated A1 and A3 with eq. 5")
    bound.add_argument("block", choices=["ia"])
    bound.add_argument("--values", default="build/signoff/ia/spec/values.csv")
    bound.add_argument("--report", default="build/signoff/ia/report.json")
    bound.add_argument("--sizes", default="build/sizes/ia.sizes.toml")
    bound.add_argument("--design", default="design/ia.toml")
    bound.add_argument("--pending", default="signoff/pending")
    bound.set_defaults(run=cmd_offset_bound)

    stressed = commands.add_parser("stress", help="largest voltage across any pair of terminals of every device")
    stressed.add_argument("netlist", help="the cell's schematic netlist, which names its devices")
    stressed.add_argument("cell")
    stressed.add_argument("waves", help="ngspice wrdata file with wr_vecnames and wr_singlescale")
    stressed.add_argument("--instance", action="append", default=[], required=True,
                          help="NAME:PORT=vector,... for one instance of the cell in the bench")
    stressed.add_argument("--ports", required=True,
                          help="PORT=vector,... shared by every instance, with CLOCK=vector")
    stressed.add_argument("--supply", required=True, help="vector of the supply")
    stressed.add_argument("--exempt", default="", help="DEVICE:TERMINAL:TERMINAL,... left out")
    stressed.add_argument("--edge", dest="edges", action="append", default=[],
                          help="a vector whose edges are left out of the settled figure, as the clock's are")
    stressed.set_defaults(run=cmd_stress)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    # every lincds error is a ValueError or a RuntimeError
    except (ValueError, RuntimeError, OSError) as error:
        print(f"lincds: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
