"""Worst DAC unit weight against its side's mean, from the dac deck's log.

The deck prints each unit's weight (the charge into its whole summing node less the opposite
side's) and its charge into its own common plate alone. The figure is the larger magnitude of any
unit's deviation from its side's mean weight, so a light unit counts as much as a heavy one. The
same reading of the own plates is printed beside it, to show what a bench reading sump and sumn
alone would report.
"""

import re
import sys

from runlog import read_values, run

SIDES = ("p", "n")
UNITS = [f"dac{side}{k}" for side in SIDES for k in range(8)]
WEIGHT = re.compile(r"^\s*weight_af_(\w+)\s*=\s*(\S+)\s*$")
OWN = re.compile(r"^\s*own_af_(\w+)\s*=\s*(\S+)\s*$")


def read_charges(text: str, pattern, noun: str) -> dict:
    return read_values(text, pattern, UNITS, noun, rejected="unknown, repeated or non-positive",
                       accept=lambda value: value > 0, prefix="unit ")


def deviations(charges: dict) -> dict:
    """Each unit's signed deviation from its side's mean, in %."""
    result = {}
    for side in SIDES:
        units = [u for u in UNITS if u[3] == side]
        mean = sum(charges[u] for u in units) / len(units)
        for u in units:
            result[u] = 100 * (charges[u] / mean - 1)
    return result


def worst(charges: dict) -> tuple[str, float]:
    found = deviations(charges)
    unit = max(UNITS, key=lambda u: abs(found[u]))
    return unit, abs(found[unit])


def side_mean_ff(charges: dict, side: str) -> float:
    units = [u for u in UNITS if u[3] == side]
    return sum(charges[u] for u in units) / len(units) / 1000


def figures(text: str) -> list:
    weights = read_charges(text, WEIGHT, "weight")
    own = read_charges(text, OWN, "own-plate charge")
    unit, value = worst(weights)
    own_unit, own_value = worst(own)

    # Print the magnitude with fixed decimals, so that equal units read 0.00000 rather than a
    # rounding residue such as -0 or 1e-14.
    lines = [("unit_error_pct", f"{value:.5f}"), ("worst_unit", UNITS.index(unit)),
             ("own_plate_error_pct", f"{own_value:.5f}"), ("own_plate_worst_unit", UNITS.index(own_unit))]
    lines += [(f"mean_{side}_ff", f"{side_mean_ff(weights, side):.6g}") for side in SIDES]
    return lines


if __name__ == "__main__":
    sys.exit(run("dac_post", figures))
