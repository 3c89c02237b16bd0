"""Worst drain-current loss over the unit cells, from the units deck's log."""

import re
import sys

from runlog import read_values, run

CELLS = ("n4", "n8", "p4")
LINE = re.compile(r"^\s*loss_(\w+)_pct\s*=\s*(\S+)\s*$")


def read_losses(text: str) -> dict:
    return read_values(text, LINE, CELLS, "loss")


def worst(losses: dict) -> tuple[str, float]:
    cell = max(CELLS, key=lambda c: losses[c])
    return cell, losses[cell]


def figures(text: str) -> list:
    cell, value = worst(read_losses(text))
    return [("worst_cell", CELLS.index(cell)), ("id_loss_pct", f"{value:.6g}")]


if __name__ == "__main__":
    sys.exit(run("units_post", figures))
