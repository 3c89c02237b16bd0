"""Worst DAC unit charge against its side's mean, from the arrays deck's log."""

import os
import re
import sys
from pathlib import Path

UNITS = [f"{side}{k}" for side in ("p", "n") for k in range(8)]
LINE = re.compile(r"^\s*charge_af_vd(\w+)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def read_charges(text: str) -> dict:
    charges = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        unit, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"unreadable charge for unit {unit}: {line.strip()!r}") from None
        if unit not in UNITS or unit in charges or not number > 0:
            raise BenchError(f"unknown, repeated or non-positive charge: {line.strip()!r}")
        charges[unit] = number
    missing = [u for u in UNITS if u not in charges]
    if missing:
        raise BenchError(f"no charge printed for unit {', '.join(missing)}")
    return charges


def errors(charges: dict) -> dict:
    """Each unit's deviation from its side's mean, in %, signed."""
    result = {}
    for side in ("p", "n"):
        units = [u for u in UNITS if u[0] == side]
        mean = sum(charges[u] for u in units) / len(units)
        for u in units:
            result[u] = 100 * (charges[u] / mean - 1)
    return result


def worst(charges: dict) -> tuple[str, float]:
    deviations = errors(charges)
    unit = max(UNITS, key=lambda u: abs(deviations[u]))
    return unit, abs(deviations[unit])


def main() -> int:
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        charges = read_charges(log.read_text())
        unit, value = worst(charges)
    except (OSError, BenchError) as error:
        print(f"arrays_post: {error}", file=sys.stderr)
        return 1
    print(f"dac_worst_unit = {UNITS.index(unit)}")
    print(f"dac_error_pct = {value:.5f}")
    print(f"unit25_ff = {charges['p0'] / 1000:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
