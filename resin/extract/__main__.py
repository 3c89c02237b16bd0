import argparse
import sys
from pathlib import Path

from resin.extract import ExtractError, extract


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m resin.extract")
    parser.add_argument("gds", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("cell")
    parser.add_argument("out", type=Path)
    parser.add_argument("--work", type=Path, default=Path("build/own/work"))
    args = parser.parse_args(argv)
    for path in (args.gds, args.schematic):
        if not path.is_file():
            print(f"extract: {path} is missing", file=sys.stderr)
            return 2
    try:
        out = extract(args.gds, args.schematic, args.cell, args.out, args.work)
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    text = out.read_text()
    counts = {kind: sum(1 for line in text.splitlines() if line.startswith(kind)) for kind in "RCX"}
    print(f"{args.cell}: {counts['R']} resistors, {counts['C']} capacitors, {counts['X']} devices in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
