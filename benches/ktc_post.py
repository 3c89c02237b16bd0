"""kT/C SNR of the sampler from the integrated noise across b1 and c1, referred as in eq. (4).

The ktc deck integrates the differential noise across each array with the block held in track and
writes every device's share. Each array is sampled once in each of the two clock phases, so the
in-band noise is 2 (v_b1^2 + v_c1^2) / OSR, which is eq. (4) of the design report when each array
holds kT/C on each side. The signal is a 1.0 Vpp differential sine.
"""

import math
import re
import sys

from runlog import BenchError, read_values, run

ARRAYS = ("b1", "c1")
AMPLITUDE = 0.5
OSR = 16
PHASES = 2
BAND_TOLERANCE_PCT = 0.1
OUTPUT = "onoise_total"
LINE = re.compile(r"^\s*(\w+)_wide_noise_v2\s*=\s*(\S+)\s*$")
SHARE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_wide(text: str) -> dict:
    return read_values(text, LINE, ARRAYS, "wide-band noise", rejected="unknown, repeated or non-positive",
                       accept=lambda value: value > 0, prefix="array ")


def read_shares(text: str, array: str) -> float:
    """The array's total output noise in V^2, after checking that no device adds a negative or nan share."""
    total = None
    share_count = 0
    for line in text.splitlines():
        match = SHARE.match(line)
        if not match or not match.group(1).startswith(OUTPUT):
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"unreadable noise share for {array}: {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{array}: {name} = {word} is not a finite, non-negative noise")
        if name == OUTPUT:
            if total is not None:
                raise BenchError(f"{array}: {OUTPUT} is printed twice")
            total = value
        else:
            share_count += 1
    if total is None:
        raise BenchError(f"no {OUTPUT} for {array}")
    if share_count == 0:
        raise BenchError(f"no device shares for {array}, so their signs cannot be checked")
    if not total > 0:
        raise BenchError(f"{array}: {OUTPUT} = {total} is not positive")
    return total


def in_band_noise(noise: dict, osr: float = OSR) -> float:
    return PHASES * sum(noise[name] for name in ARRAYS) / osr


def snr_db(noise: dict, amplitude: float = AMPLITUDE, osr: float = OSR) -> float:
    return 10 * math.log10(0.5 * amplitude ** 2 / in_band_noise(noise, osr))


def band_change_pct(noise: dict, wide: dict) -> tuple:
    """The array whose noise moves most when the band grows a decade at each end, and the change."""
    changes = {name: 100 * abs(wide[name] - noise[name]) / noise[name] for name in ARRAYS}
    name = max(ARRAYS, key=changes.__getitem__)
    return name, changes[name]


def figures(log: str, b1: str, c1: str) -> list:
    noise = {"b1": read_shares(b1, "b1"), "c1": read_shares(c1, "c1")}
    wide = read_wide(log)
    array, change = band_change_pct(noise, wide)
    if change > BAND_TOLERANCE_PCT:
        raise BenchError(f"{array} noise moves {change:.3g} % with a decade more band at each end, "
                         f"more than {BAND_TOLERANCE_PCT:g} %, so the integral has not converged")
    return [("snr_db", f"{snr_db(noise):.3f}"),
            ("inband_noise_uv", f"{math.sqrt(in_band_noise(noise)) * 1e6:.3f}"),
            ("b1_noise_uv", f"{math.sqrt(noise['b1']) * 1e6:.3f}"),
            ("c1_noise_uv", f"{math.sqrt(noise['c1']) * 1e6:.3f}"),
            ("band_change_pct", f"{change:.4f}")]


def main() -> int:
    return run("ktc_post", figures, ("run.log", "ktc_b1.txt", "ktc_c1.txt"))


if __name__ == "__main__":
    sys.exit(main())
