"""Worst current ratio error over the mirror cells, from the mirror deck's log."""

import re
import sys

from runlog import read_values, run

CELLS = ("n", "p")
LINE = re.compile(r"^\s*ratio_error_(\w+)_pct\s*=\s*(\S+)\s*$")


def read_errors(text: str) -> dict:
    return read_values(text, LINE, CELLS, "ratio error", rejected="bad, negative or repeated",
                       accept=lambda value: value >= 0)


def worst(errors: dict) -> tuple[str, float]:
    cell = max(CELLS, key=lambda c: errors[c])
    return cell, errors[cell]


def figures(text: str) -> list:
    cell, value = worst(read_errors(text))
    return [("worst_cell", CELLS.index(cell)), ("ratio_error_pct", f"{value:.6g}")]


if __name__ == "__main__":
    sys.exit(run("mirror_post", figures))
