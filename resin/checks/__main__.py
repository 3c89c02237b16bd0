import argparse
import sys

from resin import tech as kit
from resin.checks.centroid import LIMIT, find_array
from resin.checks.gds import ReadError, read_top
from resin.checks.rings import find_rings


def verdict(passed: bool) -> str:
    return "PASS" if passed else "FAIL"


def ring_counts(entries: list) -> dict:
    """CELL or CELL=N from the command line: the cell's ring count, None where any count of one or more will do."""
    counts = {}
    for entry in entries:
        name, _, count = entry.partition("=")
        if not name or (count and not count.isdigit()) or count == "0":
            raise ValueError(f"--expect-ring takes CELL or CELL=N with N a whole number of at least 1, got {entry!r}")
        counts[name] = int(count) if count else None
    return counts


def check_file(path: str, tech, expect_ring: dict, expect_mim: set) -> tuple[str, bool]:
    """Print the rings and groups of one GDS file; return its top cell name and whether it passed."""
    layout, top = read_top(path)
    print(f"{top.name} ({path})")
    passed = True

    rings = find_rings(layout, top, tech)
    for number, ring in enumerate(rings, 1):
        box = ring.box
        width = "-" if ring.least_width is None else f"{ring.least_width:.3f}"
        print(f"  ring {number} {ring.kind} box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} "
              f"{box.top:.3f} um, least width {width} um, {verdict(ring.passed)}")
        for problem in ring.problems:
            print(f"    {problem}")
        passed &= ring.passed
    if not rings:
        missing = top.name in expect_ring
        print(f"  no guard ring{', one was expected, FAIL' if missing else ''}")
        passed &= not missing
    wanted = expect_ring.get(top.name)
    if rings and wanted is not None and len(rings) != wanted:
        print(f"  {len(rings)} guard rings found where {wanted} were expected, FAIL")
        passed = False

    array = find_array(layout, top, tech)
    if array is None:
        missing = top.name in expect_mim
        print(f"  no MIM capacitor{', one was expected, FAIL' if missing else ''}")
        passed &= not missing
    else:
        print(f"  MIM array of {array.units} units, centre {array.centre.x:.3f} {array.centre.y:.3f} um")
        for problem in array.problems:
            print(f"    {problem}")
        for group in array.groups:
            print(f"  group {group.name}, {group.units} units, centroid error {group.error:.4f} um "
                  f"against {LIMIT} um, {verdict(group.passed)}")
            for problem in group.problems:
                print(f"    {problem}")
            if group.off_centre:
                print("    off the array centre")
        worst = array.worst
        if worst is not None:
            print(f"  worst centroid error {worst.error:.4f} um ({worst.name})")
        passed &= array.passed
    print(f"{top.name} {verdict(passed)}")
    return top.name, passed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m resin.checks",
        description="Check that every guard ring is one closed loop of tap and that every MIM "
                    "group's centroid lies on the array centre. A file with neither passes "
                    "unless its top cell is named by --expect-ring or --expect-mim.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    parser.add_argument("--expect-ring", action="append", default=[], metavar="CELL[=N]",
                        help="fail if this top cell holds no guard ring, or not exactly N (repeatable)")
    parser.add_argument("--expect-mim", action="append", default=[], metavar="CELL",
                        help="fail if this top cell holds no MIM capacitor (repeatable)")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)

    try:
        expect_ring = ring_counts(args.expect_ring)
        tech = kit.load(args.kit)
    except (ValueError, kit.KitError) as error:
        print(f"checks: {error}", file=sys.stderr)
        return 2

    seen, failed, unreadable = set(), [], []
    for path in args.gds:
        try:
            name, passed = check_file(path, tech, expect_ring, set(args.expect_mim))
        except ReadError as error:
            print(f"{error}, FAIL")
            unreadable.append(path)
            continue
        seen.add(name)
        if not passed:
            failed.append(name)

    absent = sorted((set(expect_ring) | set(args.expect_mim)) - seen)
    for name in absent:
        print(f"checks: expected cell {name} is in none of the files", file=sys.stderr)

    total = len(args.gds)
    bad = len(failed) + len(unreadable)
    print(f"checks {verdict(not bad and not absent)}, {total - bad} of {total} files pass")
    if unreadable or absent:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
