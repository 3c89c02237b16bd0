"""THD of the held samples across b1 and c1, by a coherent FFT and by a least-squares fit.

The thd deck writes 128 mid-hold samples of the voltage across each array, 31 tone cycles in all,
so every harmonic lands on one bin of a rectangular-window FFT. Harmonics 2 to 9 are folded into
the first Nyquist zone, and the worse array gives the figure. The fit of the fundamental and the
same folded harmonics on the same samples is printed beside it as a second method.
"""

import math
import sys

import numpy as np

from runlog import BenchError, run

SAMPLES = 128
CYCLES = 31
HARMONICS = range(2, 10)
PERIOD = 25e-9
ARRAYS = ("b1", "c1")
COLUMNS = ("time", "across_b1", "across_c1")
RECORD = "thd_samples.txt"


def folded_bin(harmonic: int, cycles: int = CYCLES, samples: int = SAMPLES) -> int:
    k = harmonic * cycles % samples
    return min(k, samples - k)


def _check_bins():
    bins = [folded_bin(h) for h in (1, *HARMONICS)]
    if len(set(bins)) != len(bins) or 0 in bins or SAMPLES // 2 in bins:
        raise BenchError(f"harmonic bins {bins} overlap or sit at DC or Nyquist")


def read_table(text: str):
    """wrdata's table of time and the voltage across each array, one clock period apart."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("empty sample record")
    if tuple(lines[0]) != COLUMNS:
        raise BenchError(f"sample record columns are {lines[0]}, expected {list(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"unreadable sample on line {number}: {' '.join(fields)!r}") from None
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"bad sample on line {number}: {' '.join(fields)!r}")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{len(rows)} samples in the record, too few to check their spacing")
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.max(np.abs(steps - PERIOD)) > 1e-12:
        raise BenchError(f"samples are not one clock period ({PERIOD * 1e9:g} ns) apart")
    return table


def read_record(text: str) -> dict:
    """The samples of each array from wrdata's table, after checking its names, count and spacing."""
    table = read_table(text)
    if len(table) != SAMPLES:
        raise BenchError(f"{len(table)} samples in the record, expected {SAMPLES}")
    return {name: table[:, 1 + k] for k, name in enumerate(ARRAYS)}


def fft_powers(record) -> tuple[float, list]:
    """Power of the fundamental and of each folded harmonic, from the FFT bins."""
    _check_bins()
    spectrum = np.abs(np.fft.rfft(record - np.mean(record))) ** 2
    return spectrum[folded_bin(1)], [spectrum[folded_bin(h)] for h in HARMONICS]


def fit_powers(record) -> tuple[float, list]:
    """Power of the fundamental and of each harmonic from a least-squares fit of their sines."""
    _check_bins()
    phase = 2 * np.pi * CYCLES * np.arange(len(record)) / SAMPLES
    columns = [np.ones(len(record))]
    for h in (1, *HARMONICS):
        columns += [np.cos(h * phase), np.sin(h * phase)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), record, rcond=None)[0]
    powers = coefficients[1::2] ** 2 + coefficients[2::2] ** 2
    return powers[0], list(powers[1:])


def thd_db(powers) -> float:
    fundamental, harmonics = powers
    if not fundamental > 0:
        raise BenchError("no fundamental in the sample record")
    return 10 * math.log10(max(sum(harmonics), 1e-30) / fundamental)


def amplitude(record) -> float:
    return 2 * math.sqrt(fft_powers(record)[0]) / SAMPLES


def worst(values: dict) -> str:
    return max(ARRAYS, key=lambda name: values[name])


def figures(text: str) -> list:
    record = read_record(text)
    fft = {name: thd_db(fft_powers(record[name])) for name in ARRAYS}
    fit = {name: thd_db(fit_powers(record[name])) for name in ARRAYS}
    array = worst(fft)
    lines = [("thd_dbc", f"{fft[array]:.3f}"), ("worst_array", ARRAYS.index(array))]
    for name in ARRAYS:
        lines += [(f"thd_{name}_dbc", f"{fft[name]:.3f}"), (f"fit_thd_{name}_dbc", f"{fit[name]:.3f}"),
                  (f"fundamental_{name}_v", f"{amplitude(record[name]):.5f}")]
    lines.append(("fit_difference_db", f"{max(abs(fft[n] - fit[n]) for n in ARRAYS):.4f}"))
    return lines


def main() -> int:
    return run("thd_post", figures, (RECORD,))


if __name__ == "__main__":
    sys.exit(main())
