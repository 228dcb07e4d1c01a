# ==============================================================================
# cli.py  Command line of altphase-sizer
# ==============================================================================
import argparse
import sys
from pathlib import Path

from altphase_sizer import DesignError
from altphase_sizer.kit import KIT, check_kit
from altphase_sizer import lut, netlist
from altphase_sizer.layout import write as layout_write
from altphase_sizer.params import CELLS
from altphase_sizer.sizing import allpass as size_allpass

SECTION = "allpass"


def _cells(names, section=False):
    known = list(CELLS) + ([SECTION] if section else [])
    unknown = [name for name in names if name not in known]
    if unknown:
        raise DesignError(f"unknown cell {', '.join(unknown)}: the cells are {', '.join(known)}")
    return names or known


def positive_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} runs at once: give 1 or more")
    return value


def design_point(text):
    parts = text.split(",")
    try:
        r1, gm_id = (float(part) for part in parts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not R1 and gm/ID, such as 2600,12.8") from None
    return r1, gm_id


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altphase-sizer",
                                     description="Sizing, netlists and layouts of the all-pass blocks.")
    commands = parser.add_subparsers(dest="command", required=True)

    write_netlist = commands.add_parser("netlist", help="write the cells' SPICE schematics")
    write_netlist.add_argument("cells", nargs="*")
    write_netlist.add_argument("--out", default="cells")
    write_netlist.add_argument("--kit", default=KIT)
    write_netlist.add_argument("--sizing", default="build/size/allpass.json")

    write_layout = commands.add_parser("layout", help="draw the cells' layouts as GDS")
    write_layout.add_argument("cells", nargs="*")
    write_layout.add_argument("--out", default="build/gds")
    write_layout.add_argument("--kit", default=KIT)

    commands.add_parser("cells", help="list the drawn cells and their sizes")

    sizing = commands.add_parser("size", help="size a block from the gm/ID tables")
    sizing.add_argument("block", choices=[SECTION])
    low, high = (limit / 1e6 for limit in size_allpass.POLE_RANGE_HZ)
    sizing.add_argument("--pole", type=float, default=10.0,
                        help=f"pole frequency in MHz, {low:g} to {high:g} (default 10)")
    sizing.add_argument("--point", type=design_point, default=None, metavar="R1,GM_ID",
                        help="size at this R1 (ohm) and gm/ID of the pairs in place of the sweep's pick")
    sizing.add_argument("--tables", default="build/lut")
    sizing.add_argument("--out", default="build/size")
    sizing.add_argument("--kit", default=KIT)

    tables = commands.add_parser("lut", help="sweep the gm/ID tables that are missing or stale")
    tables.add_argument("--device", action="append", choices=sorted(lut.LENGTHS))
    tables.add_argument("--corner", action="append", choices=lut.CORNERS)
    tables.add_argument("--temp", action="append", type=int, choices=lut.TEMPS)
    tables.add_argument("--jobs", type=positive_count, default=None,
                        help="ngspice runs at once (default: one per core)")
    tables.add_argument("--out", default="build/lut")
    tables.add_argument("--plot", action="store_true", help="also write design charts under OUT/plots")
    tables.add_argument("--kit", default=KIT)

    args = parser.parse_args(argv)
    try:
        if args.command == "cells":
            for name, size in CELLS.items():
                print(f"{name:16} {size['device']:14} W = {size['w']:g} um  L = {size['l']:g} um  "
                      f"{size['fingers']} fingers")
        elif args.command == "netlist":
            check_kit(args.kit)
            for name in _cells(args.cells, section=True):
                if name == SECTION:
                    design = size_allpass.load(args.sizing)
                    try:
                        paths = netlist.write(name, design, args.out, kit=args.kit)
                    except DesignError as error:
                        raise DesignError(f"{args.sizing}: {error}") from None
                else:
                    paths = netlist.write(name, CELLS[name], args.out, kit=args.kit)
                for path in paths:
                    print(f"wrote {path}")
        elif args.command == "size":
            check_kit(args.kit)
            design = size_allpass.size(size_allpass.Request(pole_hz=args.pole * 1e6, tables=args.tables,
                                                            point=args.point))
            print(f"wrote {size_allpass.write(design, args.out)}")
            print(size_allpass.report(design), end="")
        elif args.command == "lut":
            selected = lut.keys(args.device, args.corner, args.temp)
            paths = lut.build(selected, args.out, jobs=args.jobs, kit=args.kit)
            if args.plot:
                from altphase_sizer.plot import lut_chart
                for path in paths:
                    print(f"wrote {lut_chart(lut.Table.load(path), Path(args.out) / 'plots')}")
        elif args.command == "layout":
            for name in _cells(args.cells):
                print(f"wrote {layout_write.write(name, CELLS[name], args.out, kit=args.kit)}")
    except DesignError as error:
        print(f"altphase-sizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
