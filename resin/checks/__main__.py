import argparse
import sys

from resin import tech as kit
from resin.checks.centroid import GAP, LIMIT, find_arrays
from resin.checks.gds import ReadError, read_top
from resin.checks.rings import find_rings


def verdict(passed: bool) -> str:
    return "PASS" if passed else "FAIL"


def counts(entries: list, option: str) -> dict:
    """CELL or CELL=N from the command line: the cell's count, None where any count of one or more will do."""
    found = {}
    for entry in entries:
        name, _, count = entry.partition("=")
        if not name or (count and (not count.isdigit() or int(count) == 0)):
            raise ValueError(f"{option} takes CELL or CELL=N with N a whole number of at least 1, got {entry!r}")
        found[name] = int(count) if count else None
    return found


def print_array(array) -> None:
    box = array.box
    print(f"  MIM array of {array.units} units, centre {array.centre.x:.3f} {array.centre.y:.3f} um, "
          f"box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} um")
    for problem in array.problems:
        print(f"    {problem}")
    for group in array.groups:
        if group.judged:
            print(f"  group {group.name}, {group.units} units, centroid error {group.error:.4f} um "
                  f"against {LIMIT} um, {verdict(group.passed)}")
        else:
            print(f"  group {group.name}, {group.units} units, centroid error {group.error:.4f} um, not judged, "
                  f"since one plate net holds the whole array and there is no ratio to keep"
                  f"{'' if group.passed else ', FAIL'}")
        for problem in group.problems:
            print(f"    {problem}")
        if group.off_centre:
            print("    off the array centre")
    worst = array.worst
    if worst is not None:
        print(f"  worst centroid error {worst.error:.4f} um ({worst.name})")


def check_file(path: str, tech, expect_ring: dict, expect_mim: dict) -> tuple[str, bool]:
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

    found = find_arrays(layout, top, tech)
    if found is None:
        missing = top.name in expect_mim
        print(f"  no MIM capacitor{', one was expected, FAIL' if missing else ''}")
        passed &= not missing
    else:
        count = len(found.arrays)
        closest = "" if found.closest is None else f", the closest two {found.closest:.3f} um apart"
        print(f"  {count} MIM array{'' if count == 1 else 's'} of {found.units} units, "
              f"units up to {GAP:g} um apart counted as one array")
        print(f"  widest step inside an array {found.widest_step:.3f} um{closest}")
        for problem in found.problems:
            print(f"    {problem}")
        for array in found.arrays:
            print_array(array)
        passed &= found.passed
        wanted = expect_mim.get(top.name)
        if wanted is not None and count != wanted:
            print(f"  {count} MIM arrays found where {wanted} were expected, FAIL")
            passed = False
    print(f"{top.name} {verdict(passed)}")
    return top.name, passed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m resin.checks",
        description="Check that every guard ring is one closed loop of tap and that every MIM "
                    "group's centroid lies on the centre of its own array. A file with neither "
                    "passes unless its top cell is named by --expect-ring or --expect-mim.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    parser.add_argument("--expect-ring", action="append", default=[], metavar="CELL[=N]",
                        help="fail if this top cell holds no guard ring, or not exactly N (repeatable)")
    parser.add_argument("--expect-mim", action="append", default=[], metavar="CELL[=N]",
                        help="fail if this top cell holds no MIM capacitor, or not exactly N arrays (repeatable)")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)

    try:
        expect_ring = counts(args.expect_ring, "--expect-ring")
        expect_mim = counts(args.expect_mim, "--expect-mim")
        tech = kit.load(args.kit)
    except (ValueError, kit.KitError) as error:
        print(f"checks: {error}", file=sys.stderr)
        return 2

    seen, failed, unreadable = set(), [], []
    for path in args.gds:
        try:
            name, passed = check_file(path, tech, expect_ring, expect_mim)
        except ReadError as error:
            print(f"{error}, FAIL")
            unreadable.append(path)
            continue
        seen.add(name)
        if not passed:
            failed.append(name)

    absent = sorted((set(expect_ring) | set(expect_mim)) - seen)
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
