"""Worst current ratio error over the mirror cells, from the mirror deck's log."""

import os
import re
import sys
from pathlib import Path

CELLS = ("n", "p")
LINE = re.compile(r"^\s*ratio_error_(\w+)_pct\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def read_errors(text: str) -> dict:
    errors = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        cell, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"unreadable ratio error for {cell}: {line.strip()!r}") from None
        if number != number or number < 0 or cell in errors:
            raise BenchError(f"bad, negative or repeated ratio error for {cell}: {line.strip()!r}")
        errors[cell] = number
    missing = [c for c in CELLS if c not in errors]
    if missing:
        raise BenchError(f"no ratio error printed for {', '.join(missing)}")
    return errors


def worst(errors: dict) -> tuple[str, float]:
    cell = max(CELLS, key=lambda c: errors[c])
    return cell, errors[cell]


def main() -> int:
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        cell, value = worst(read_errors(log.read_text()))
    except (OSError, BenchError) as error:
        print(f"mirror_post: {error}", file=sys.stderr)
        return 1
    print(f"worst_cell = {CELLS.index(cell)}")
    print(f"ratio_error_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
