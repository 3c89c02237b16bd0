import argparse
import sys
import time
from pathlib import Path

from resin.cells.common import ParameterError
from resin.sizing import ktc, report, spice, switch


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m resin.sizing",
                                     description="write the sizing report from ngspice runs at every corner")
    parser.add_argument("--out", default="doc/sizing.rst", help="report to write")
    parser.add_argument("--runs", default="build/sizing", help="folder for the ngspice runs and logs")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        ktc_tables = ktc.tables()
        corners = spice.corners()
        spice.kit_library(args.kit)
        study = switch.study(corners, folder=args.runs, kit=args.kit, widths=(1.0, 2.0, 3.0),
                             log=lambda text: print(f"sizing: {text}", file=sys.stderr))
        text = report.rst(study, ktc_tables)
    except (spice.SpiceError, switch.SizingError, ParameterError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"sizing: wrote {out} in {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
