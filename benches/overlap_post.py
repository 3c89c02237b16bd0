"""Worse end-of-track overlap charge of the two input levels."""

import re
import sys

from runlog import read_values, run

LEVELS = ("lo", "hi")
LINE = re.compile(r"^\s*overlap_fc_(\w+)\s*=\s*(\S+)\s*$")


def read_overlaps(text: str) -> dict:
    return read_values(text, LINE, LEVELS, "overlap charge", rejected="unknown, repeated or non-finite",
                       accept=lambda value: abs(value) < float("inf"), prefix="level ")


def figures(log: str) -> list:
    overlaps = read_overlaps(log)
    level = max(LEVELS, key=lambda name: overlaps[name])
    return [("overlap_fc", f"{overlaps[level]:.6g}"), ("worst_level", LEVELS.index(level))]


def main() -> int:
    return run("overlap_post", figures)


if __name__ == "__main__":
    sys.exit(main())
