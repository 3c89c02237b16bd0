"""Hold-mode feedthrough from the hold deck's coherent records, with the solver floor beside it.

The deck writes 1024 points over 31 tone cycles of the differential input and of the in-side
plates, once with the differential tone and once with the same tone on both inputs. The figure is
the in-side tone over the input tone from a rectangular-window DFT. The common-mode record has no
differential signal to carry, so its tone bin shows what the deck itself adds, and the largest bin
of the differential record away from the tone and its harmonics is printed beside it.
"""

import math
import re
import sys

import numpy as np

from runlog import BenchError, read_values, run

POINTS = 1024
CYCLES = 31
HARMONICS = range(2, 10)
STEP = 128 / 40e6 / POINTS
FULL_SCALE = 0.5
SCALE_TOLERANCE = 0.01
COLUMNS = ("time", "input", "inside")
RECORD = "hold_record.txt"
COMMON = "hold_common.txt"
LINE = re.compile(r"^\s*(ac_feedthrough_db)\s*=\s*(\S+)\s*$")
LEAST = 1e-15


def read_record(text: str, name: str):
    """Input and in-side columns of one wrdata table, after checking its names, count and spacing."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{name} is empty")
    if tuple(lines[0]) != COLUMNS:
        raise BenchError(f"{name} has the columns {lines[0]}, expected {list(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{name}: unreadable point on line {number}: {' '.join(fields)!r}") from None
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{name}: bad point on line {number}: {' '.join(fields)!r}")
        rows.append(row)
    if len(rows) != POINTS:
        raise BenchError(f"{name} holds {len(rows)} points, expected {POINTS}")
    table = np.array(rows)
    if np.max(np.abs(np.diff(table[:, 0]) - STEP)) > 1e-13:
        raise BenchError(f"{name}: points are not {STEP * 1e9:g} ns apart")
    return table[:, 1], table[:, 2]


def folded_bin(harmonic: int) -> int:
    k = harmonic * CYCLES % POINTS
    return min(k, POINTS - k)


def spectrum(values):
    """Peak amplitude in each DFT bin."""
    return 2 * np.abs(np.fft.rfft(values)) / POINTS


def tone(values) -> float:
    return spectrum(values)[CYCLES]


def phase_deg(values, reference) -> float:
    """Phase of the tone in values against the tone in reference, from -180 to 180 degrees."""
    ratio = np.fft.rfft(values)[CYCLES] / np.fft.rfft(reference)[CYCLES]
    return math.degrees(math.atan2(ratio.imag, ratio.real))


def largest_spur(values) -> tuple:
    """Bin and amplitude of the largest bin other than DC, the tone and its harmonics."""
    amplitudes = spectrum(values)
    skipped = {0, POINTS // 2, *(folded_bin(h) for h in (1, *HARMONICS))}
    bins = [k for k in range(len(amplitudes)) if k not in skipped]
    worst = max(bins, key=lambda k: amplitudes[k])
    return worst, amplitudes[worst]


def decibels(ratio: float) -> float:
    return 20 * math.log10(max(ratio, LEAST))


def figures(log: str, record_text: str, common_text: str) -> list:
    ac = read_values(log, LINE, ("ac_feedthrough_db",), "small-signal figure")["ac_feedthrough_db"]
    input_tone, inside = read_record(record_text, RECORD)
    common_input, common_inside = read_record(common_text, COMMON)

    amplitude = tone(input_tone)
    if abs(amplitude / FULL_SCALE - 1) > SCALE_TOLERANCE:
        raise BenchError(f"the input tone is {amplitude:.4g} V differential, expected {FULL_SCALE} V")
    if tone(common_input) > 1e-6 * FULL_SCALE:
        raise BenchError(f"{COMMON} carries a differential input of {tone(common_input):.3g} V")
    if np.ptp(inside) == 0:
        raise BenchError("the in-side plates do not move at all, so they cannot be floating")

    feedthrough = decibels(tone(inside) / amplitude)
    spur_bin, spur = largest_spur(inside)
    return [("feedthrough_db", f"{feedthrough:.3f}"),
            ("floor_db", f"{decibels(tone(common_inside) / amplitude):.1f}"),
            ("spur_db", f"{decibels(spur / amplitude):.1f}"),
            ("spur_bin", spur_bin),
            ("phase_deg", f"{phase_deg(inside, input_tone):.1f}"),
            ("input_v", f"{amplitude:.5f}"),
            ("ac_difference_db", f"{feedthrough - ac:.4f}")]


def main() -> int:
    return run("hold_post", figures, ("run.log", RECORD, COMMON))


if __name__ == "__main__":
    sys.exit(main())
