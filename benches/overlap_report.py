#!/usr/bin/env python3
"""End-of-track overlap of every corner, from the folders of one signoff sim run of the overlap bench.

signoff's goals see only the worst figure of each specification row, so this report holds the overlap
charge to its limit at every corner instead. It exits non-zero when a corner is over the limit, unless
the miss is listed by its row in signoff/pending, and always when a corner's folder, log or figure is
missing or unreadable.
"""

import argparse
import re
import sys
from pathlib import Path

from runlog import BenchError, read_limits

LIMIT_FC = 1.0
ROW = "resin:review:input_vss_contact"
PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "sampler.limits.toml"
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
FROM_POST = ("overlap_fc", "worst_level")
FROM_RUN = ("overlap_fc_hi", "overlap_fc_lo", "draw_fc_hi", "draw_fc_lo", "bulk_fc_hi", "bulk_fc_lo",
            "undershoot_v_hi", "undershoot_v_lo", "undershoot_v_driver")
COLUMNS = ("corner", "overlap_fc", "overlap_fc_hi", "overlap_fc_lo", "draw_fc_hi", "draw_fc_lo",
           "bulk_fc_hi", "bulk_fc_lo", "undershoot_v_hi", "undershoot_v_lo", "undershoot_v_driver")


def corners(path: Path = LIMITS) -> list:
    data = read_limits(path)
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or None in names:
        raise BenchError(f"limits file {path} lists no named corners")
    return names


def read_figures(text: str, names, where: str) -> dict:
    """The last value printed under each of names; a name printed with no number fails."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{where}: unreadable {match.group(1)}: {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)}")
    if any(value != value or abs(value) == float("inf") for value in values.values()):
        raise BenchError(f"{where}: a figure is not finite")
    return values


def read_corner(folder: Path) -> dict:
    try:
        post, log = (folder / "post.log").read_text(), (folder / "run.log").read_text()
    except OSError as error:
        raise BenchError(f"{folder}: {error.strerror} ({Path(error.filename).name})") from None
    values = read_figures(post, FROM_POST, f"{folder / 'post.log'}")
    values.update(read_figures(log, FROM_RUN, f"{folder / 'run.log'}"))
    if values["overlap_fc"] != max(values["overlap_fc_hi"], values["overlap_fc_lo"]):
        raise BenchError(f"{folder}: overlap_fc is not the worse of overlap_fc_hi and overlap_fc_lo")
    return values


def listed(pending: Path, row: str) -> bool:
    """Whether signoff/pending holds the row, as the first word of one of its lines."""
    try:
        text = Path(pending).read_text()
    except OSError as error:
        raise BenchError(f"pending list {pending} cannot be read ({error.strerror})") from None
    return any(line.split()[:1] == [row] for line in text.splitlines())


def report(root: Path, names, limit: float = LIMIT_FC):
    """(lines, worst corner, passed) for the corner folders under root."""
    table = {name: read_corner(root / name) for name in names}
    worst = max(names, key=lambda name: table[name]["overlap_fc"])
    lines = [" ".join(f"{column:>12s}" for column in COLUMNS)]
    for name in names:
        lines.append(" ".join([f"{name:>12s}"] + [f"{table[name][column]:12.4f}" for column in COLUMNS[1:]]))
    over = [name for name in names if table[name]["overlap_fc"] > limit]
    lines.append(f"worst overlap_fc = {table[worst]['overlap_fc']:.4f} fC at {worst}, limit {limit:g} fC")
    lines.append(f"over the limit: {', '.join(over)}" if over else "every corner within the limit")
    return lines, worst, not over


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", type=Path, help="the bench's run folder, holding one folder a corner")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--pending", type=Path, default=PENDING,
                        help="the pending list whose row may list a miss (default: signoff/pending)")
    parser.add_argument("--row", default=ROW, help=f"the row that lists a miss (default: {ROW})")
    args = parser.parse_args(argv)
    try:
        lines, _, passed = report(args.root, corners(args.limits))
        miss_listed = not passed and listed(args.pending, args.row)
    except BenchError as error:
        print(f"overlap_report: {error}", file=sys.stderr)
        return 1
    if miss_listed:
        lines.append(f"listed miss: {args.row} in {args.pending}")
    print("\n".join(lines))
    return 0 if passed or miss_listed else 1


if __name__ == "__main__":
    sys.exit(main())
