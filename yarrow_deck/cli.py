import argparse
import sys

from yarrow_deck.errors import CheckFailed, InputError

LATER = {
    "lvs": "the LVS command",
    "qa": "the QA command",
    "mc": "the Monte Carlo command",
}


def _cells(args) -> int:
    from yarrow_deck import cells

    built = cells.build(args.rules, args.out, args.library, args.cdl)
    for name, width, height, drawing in built:
        routed = ""
        if drawing.routes:
            vias = sum(stats["Via1"] for stats in drawing.routes.values())
            routed = f"  {len(drawing.routes)} nets routed, {vias} Via1, in {drawing.route_seconds:.2f} s"
        print(f"{name:12s} {width / 1000:6.2f} x {height / 1000:.2f} um  {width * height / 1e6:7.3f} um2{routed}")
    print(f"wrote {args.out}/gds, {args.out}/cells.gds, {args.out}/rows.gds, {args.out}/lef, {args.out}/verilog")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="yarrow-deck")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="generate the cells, the library GDS, the check rows and the views")
    cells.add_argument("--rules", default="rules/sg13g2_hv.toml")
    cells.add_argument("--out", default="build")
    cells.add_argument("--library", default="cells/library.toml")
    cells.add_argument("--cdl", default="cdl")
    drc = commands.add_parser("drc", help="run a hardening deck on each top cell of a GDS")
    drc.add_argument("gds", metavar="GDS")
    drc.add_argument("--deck", required=True, choices=["hardening"])
    drc.add_argument("--report", required=True, metavar="JSON", help="JSON report; the marker database goes beside it")
    drc.add_argument("--pairs", default="pairs/dice_sync.toml", metavar="FILE")
    drc.add_argument("--rules", default="rules/sg13g2_hv.toml", metavar="FILE")
    for name in LATER:
        later = commands.add_parser(name, help=f"{LATER[name]} (not built yet)")
        later.add_argument("rest", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)

    try:
        if args.command == "cells":
            return _cells(args)
        if args.command == "drc":
            from yarrow_deck import hardening

            return hardening.main(args)
        print(f"yarrow-deck {args.command}: not built yet ({LATER[args.command]})", file=sys.stderr)
        return 2
    except InputError as error:
        print(f"yarrow-deck {args.command}: error: {error}", file=sys.stderr)
        return 2
    except CheckFailed as error:
        print(f"yarrow-deck {args.command}: failed: {error}", file=sys.stderr)
        return 1
