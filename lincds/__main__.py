"""Command line of lincds."""

import argparse
import sys
from pathlib import Path

from lincds import sizes


def cmd_tcl(args):
    sizes.write_tcl(sizes.load(args.sizes), args.output)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lincds")
    commands = parser.add_subparsers(dest="command", required=True)

    tcl = commands.add_parser("tcl", help="write the Tcl sizes that xschem reads")
    tcl.add_argument("sizes")
    tcl.add_argument("output")
    tcl.set_defaults(run=cmd_tcl)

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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (sizes.SizesError, ValueError, OSError) as error:
        print(f"lincds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
