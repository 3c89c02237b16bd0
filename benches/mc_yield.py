#!/usr/bin/env python3
"""Yield of the thd and settling rows and of mc.meets over the samples of one mc run.

Reads the post.log of every sample folder that `signoff sim ... mc --samples N` leaves, holds each
figure to the limit of its row in the specification's limits file, and prints one line a row. The
second harmonic of each sample's record is printed beside them, for the -70 dBc budget of HD2
under mismatch.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import mc_post
import thd_post
from runlog import BenchError, read_values

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FIGURES = ("meets", "thd_dbc", "error_pct")
FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
HD2_BUDGET = -70.0


def read_sample(folder: Path) -> dict:
    try:
        text = (folder / "post.log").read_text()
    except OSError:
        raise BenchError(f"{folder.name} has no readable post.log") from None
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in FIGURES:
            values.setdefault(match.group(1), []).append(line)
    lines = "\n".join(line for name in FIGURES for line in values.get(name, []))
    figures = read_values(lines, LINE, FIGURES, "figure", prefix=f"{folder.name}: ")
    if figures["meets"] not in (0, 1):
        raise BenchError(f"{folder.name}: meets is {figures['meets']:g}, not 0 or 1")
    try:
        record = mc_post.read_samples((folder / mc_post.RECORD).read_text())
    except OSError:
        raise BenchError(f"{folder.name} has no readable {mc_post.RECORD}") from None
    except BenchError as error:
        raise BenchError(f"{folder.name}: {error}") from None
    figures["hd2_dbc"] = max(hd2_dbc(record[name]) for name in mc_post.ARRAYS)
    return figures


def hd2_dbc(record) -> float:
    fundamental, harmonics = thd_post.fft_powers(record)
    if not fundamental > 0:
        raise BenchError("no fundamental in the sample record")
    return 10 * math.log10(max(harmonics[0], 1e-30) / fundamental)


def samples(root: Path, count: int) -> dict:
    """The figures of samples 1 to count, by number, from the folders under root."""
    found = {}
    for folder in sorted(Path(root).iterdir()) if Path(root).is_dir() else []:
        match = FOLDER.match(folder.name)
        if folder.is_dir() and match:
            found[int(match.group(2))] = read_sample(folder)
    if not found:
        raise BenchError(f"no sample folders under {root}")
    expected = set(range(1, count + 1))
    if set(found) != expected:
        missing = sorted(expected - set(found))[:5]
        extra = sorted(set(found) - expected)[:5]
        raise BenchError(f"{len(found)} samples under {root}, expected 1 to {count} "
                         f"(missing {missing}, unexpected {extra})")
    return found


def report(found: dict, bounds: dict) -> list:
    count = len(found)
    thd_ok = [n for n, f in found.items() if f["thd_dbc"] <= bounds["thd"]]
    settle_ok = [n for n, f in found.items() if f["error_pct"] <= bounds["settling"]]
    both = [n for n, f in found.items() if f["meets"] == 1]
    expected = sorted(set(thd_ok) & set(settle_ok))
    if sorted(both) != expected:
        raise BenchError("mc.meets disagrees with the thd and settling figures in samples "
                         f"{sorted(set(both) ^ set(expected))[:5]}")
    worst_thd = max(found, key=lambda n: found[n]["thd_dbc"])
    worst_error = max(found, key=lambda n: found[n]["error_pct"])
    worst_hd2 = max(found, key=lambda n: found[n]["hd2_dbc"])
    hd2_over = sum(1 for f in found.values() if f["hd2_dbc"] > HD2_BUDGET)
    return [
        f"samples = {count}",
        f"thd_yield = {len(thd_ok) / count:.4f}  ({len(thd_ok)} of {count} at or below "
        f"{bounds['thd']:g} dBc, worst {found[worst_thd]['thd_dbc']:.3f} dBc in sample {worst_thd})",
        f"settling_yield = {len(settle_ok) / count:.4f}  ({len(settle_ok)} of {count} at or below "
        f"{bounds['settling']:g} %, worst {found[worst_error]['error_pct']:.4g} % in sample "
        f"{worst_error})",
        f"mc_yield = {len(both) / count:.4f}  ({len(both)} of {count} meet both)",
        f"hd2_worst_dbc = {found[worst_hd2]['hd2_dbc']:.3f}  (sample {worst_hd2}, {hd2_over} of "
        f"{count} above {HD2_BUDGET:g} dBc)",
    ]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", type=Path, help="the mc bench's folder of sample folders")
    parser.add_argument("count", type=int, help="the number of samples the run was asked for")
    parser.add_argument("--limits", type=Path, default=mc_post.LIMITS)
    args = parser.parse_args(argv)
    try:
        if args.count < 1:
            raise BenchError(f"count must be at least 1, got {args.count}")
        lines = report(samples(args.root, args.count), mc_post.limits(args.limits))
    except BenchError as error:
        print(f"mc_yield: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
