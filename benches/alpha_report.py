"""alpha of both input levels and of the sum-side driver, from a run of the alpha bench on the cells or of
alpha_block on the whole sampler, at every corner or at the corners named."""

import argparse
import re
import sys
from pathlib import Path

from runlog import BenchError, read_values

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from resin.sizing import spice  # noqa: E402
from resin.sizing.switch import ALPHA_MIN  # noqa: E402

FIGURES = ("alpha_lo", "alpha_hi", "alpha_driver")
LINE = re.compile(r"^\s*(alpha_lo|alpha_hi|alpha_driver)\s*=\s*(\S+)\s*$")


def read_corner(text: str, corner: str) -> dict:
    return read_values(text, LINE, FIGURES, "alpha", rejected="repeated or impossible",
                       accept=lambda value: 0 < value < 1, prefix=f"{corner} ")


def read_run(folder: Path, corners: list, bench: str = "alpha") -> dict:
    if not corners:
        raise BenchError("no corners to read")
    found = {}
    for corner in corners:
        log = folder / "spec" / bench / corner / "run.log"
        try:
            text = log.read_text()
        except OSError:
            raise BenchError(f"no run log for {corner} at {log}") from None
        found[corner] = read_corner(text, corner)
    return found


def least(found: dict, figure: str) -> tuple:
    corner = min(found, key=lambda name: found[name][figure])
    return corner, found[corner][figure]


def report(found: dict, limit: float = ALPHA_MIN) -> tuple:
    every = "at every corner" if len(found) > 1 else f"at {next(iter(found))}"
    lines = []
    for corner, values in found.items():
        lines.append(f"{corner} " + " ".join(f"{name} = {values[name]:.5f}" for name in FIGURES))
    holds = True
    for figure in FIGURES:
        corner, value = least(found, figure)
        lines.append(f"least {figure} = {value:.5f} at {corner}")
        holds = holds and value >= limit
    lines.append(f"alpha {'holds' if holds else 'falls below'} {limit:g} "
                 f"{every if holds or len(found) == 1 else 'at some corner'}")
    return lines, holds


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of signoff sim ... alpha (or alpha_block)")
    parser.add_argument("--bench", default="alpha", choices=("alpha", "alpha_block"))
    parser.add_argument("--corner", action="append", default=[], metavar="CORNER",
                        help="read only this corner (repeatable); every corner by default")
    args = parser.parse_args(argv)
    try:
        known = [corner.name for corner in spice.corners()]
        unknown = [name for name in args.corner if name not in known]
        if unknown:
            raise BenchError(f"no corner {', '.join(unknown)} in the specification")
        corners = list(dict.fromkeys(args.corner)) or known
        found = read_run(Path(args.run), corners, args.bench)
    except (BenchError, spice.SpiceError, OSError, ValueError) as error:
        print(f"alpha_report: {error}", file=sys.stderr)
        return 1
    lines, holds = report(found)
    print("\n".join(lines))
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
