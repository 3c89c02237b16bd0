"""Each DAC drive net's extracted coupling to its common plate, and the spread per side."""

import argparse
import sys
from pathlib import Path

from spice_values import spice_value

SIDES = {"p": "sump", "n": "sumn"}
UNITS = 8
BUDGET_AF = 10.0


class NetlistError(RuntimeError):
    pass


def farads(text: str) -> float:
    try:
        return spice_value(text)
    except ValueError:
        raise NetlistError(f"unreadable capacitance {text!r}") from None


def couplings(text: str) -> dict:
    """Parasitic capacitance between each drive net and its common plate, in aF, pieces of a net joined."""
    drives = {f"dac{side}{k}": plate for side, plate in SIDES.items() for k in range(UNITS)}
    found = {net: 0.0 for net in drives}
    seen = set()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line without two nets and a value: {line.strip()!r}")
        a, b = (word.split("__")[0] for word in words[1:3])
        for drive, plate in ((a, b), (b, a)):
            if drives.get(drive) == plate:
                found[drive] += farads(words[3]) * 1e18
                seen.add(drive)
    missing = [net for net in drives if net not in seen]
    if missing:
        raise NetlistError(f"no coupling to the common plate found for {', '.join(missing)}")
    return found


def spreads(found: dict) -> dict:
    result = {}
    for side in SIDES:
        values = [found[f"dac{side}{k}"] for k in range(UNITS)]
        result[side] = max(values) - min(values)
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/mim_dac.spice")
    args = parser.parse_args(argv)
    try:
        found = couplings(Path(args.netlist).read_text())
    except (OSError, NetlistError) as error:
        print(f"dac_coupling: {error}", file=sys.stderr)
        return 1
    for net, value in found.items():
        print(f"{net}_coupling_af = {value:.4f}")
    within = True
    for side, value in spreads(found).items():
        print(f"spread_{side}_af = {value:.4f}")
        within = within and value <= BUDGET_AF
    print(f"budget_af = {BUDGET_AF:g}")
    print("spread within budget" if within else "spread over budget")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
