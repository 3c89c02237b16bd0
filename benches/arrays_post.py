"""Worst DAC unit charge against its side's mean, from the arrays deck's log."""

import re
import sys

from runlog import read_values, run

UNITS = [f"{side}{k}" for side in ("p", "n") for k in range(8)]
LINE = re.compile(r"^\s*charge_af_vd(\w+)\s*=\s*(\S+)\s*$")


def read_charges(text: str) -> dict:
    return read_values(text, LINE, UNITS, "charge", rejected="unknown, repeated or non-positive",
                       accept=lambda value: value > 0, prefix="unit ")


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


def figures(text: str) -> list:
    charges = read_charges(text)
    unit, value = worst(charges)
    return [("dac_worst_unit", UNITS.index(unit)), ("dac_error_pct", f"{value:.5f}"),
            ("unit25_ff", f"{charges['p0'] / 1000:.6g}")]


if __name__ == "__main__":
    sys.exit(run("arrays_post", figures))
