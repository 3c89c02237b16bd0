import argparse
import sys
from pathlib import Path

from resin import blocks
from resin.cells.common import ParameterError
from resin.library import CELLS, build
from resin.tech import KitError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m resin")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="write build/gds/CELL.gds and build/spice/CELL.spice, or a block's GDS")
    b.add_argument("cells", nargs="*",
                   help=f"cells to build (default: {' '.join(CELLS)}), or blocks: {' '.join(blocks.BLOCKS)}")
    b.add_argument("--out", default="build", help="build folder")
    b.add_argument("--kit", default="sky130A")
    b.add_argument("--contacts", type=int, help="licon columns in each source and drain, for studies")
    args = parser.parse_args(argv)

    try:
        from resin import tech as kit
        tech = kit.load(args.kit)
        for name in args.cells or list(CELLS):
            if name in blocks.BLOCKS:
                drawn = blocks.build(name, Path(args.out), tech)
                outline = drawn.canvas.bbox()
                print(f"{name}: {outline.width:.2f} x {outline.height:.2f} um, GDS only")
                continue
            overrides = {} if args.contacts is None else {"contacts": args.contacts}
            cell = build(name, Path(args.out), tech, overrides)
            print(f"{name}: {len(cell.devices)} devices, ports {' '.join(cell.ports)}")
    except (KitError, ParameterError, KeyError, OSError, ValueError) as error:
        print(f"resin: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
