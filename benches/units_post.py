"""Worst drain-current loss over the unit cells, from the units deck's log."""

import os
import re
import sys
from pathlib import Path

CELLS = ("n4", "n8", "p4")
LINE = re.compile(r"^\s*loss_(\w+)_pct\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def read_losses(text: str) -> dict:
    losses = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        cell, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"unreadable loss for {cell}: {line.strip()!r}") from None
        if number != number or cell in losses:
            raise BenchError(f"bad or repeated loss for {cell}: {line.strip()!r}")
        losses[cell] = number
    missing = [c for c in CELLS if c not in losses]
    if missing:
        raise BenchError(f"no loss printed for {', '.join(missing)}")
    return losses


def worst(losses: dict) -> tuple[str, float]:
    cell = max(CELLS, key=lambda c: losses[c])
    return cell, losses[cell]


def main() -> int:
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        cell, value = worst(read_losses(log.read_text()))
    except (OSError, BenchError) as error:
        print(f"units_post: {error}", file=sys.stderr)
        return 1
    print(f"worst_cell = {CELLS.index(cell)}")
    print(f"id_loss_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
