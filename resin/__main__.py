import argparse
import sys
from pathlib import Path

from resin.cells.common import ParameterError
from resin.library import CELLS, build
from resin.tech import KitError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m resin")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="write build/gds/CELL.gds and build/spice/CELL.spice")
    b.add_argument("cells", nargs="*", help=f"cells to build (default: {' '.join(CELLS)})")
    b.add_argument("--out", default="build", help="build folder")
    b.add_argument("--kit", default="sky130A")
    b.add_argument("--contacts", type=int, help="licon columns in each source and drain, for studies")
    args = parser.parse_args(argv)

    try:
        from resin import tech as kit
        tech = kit.load(args.kit)
        for name in args.cells or list(CELLS):
            overrides = {} if args.contacts is None else {"contacts": args.contacts}
            cell = build(name, Path(args.out), tech, overrides)
            print(f"{name}: {len(cell.devices)} devices, ports {' '.join(cell.ports)}")
    except (KitError, ParameterError, KeyError, OSError) as error:
        print(f"resin: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
