"""One Monte Carlo sample held to the thd and settling rows, with both limits read from the
specification's own limits file. The mc deck writes the settling errors to run.log and every
mid-hold sample to mc_samples.txt; the 128 samples from 175 ns on are the THD record."""

import math
import sys
from pathlib import Path

import settle_post
import thd_post
from runlog import BenchError, read_limits, run

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "sampler.limits.toml"
ROWS = {"thd": "thd.thd_dbc", "settling": "settle.error_pct"}
ARRAYS = ("b1", "c1")
RECORD = "mc_samples.txt"
FIRST_SAMPLE = 175e-9


def limits(path: Path = LIMITS) -> dict:
    """The max of the thd and settling rows, by row name, checked against the figure each judges."""
    data = read_limits(path)
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    bounds = {}
    for name, figure in ROWS.items():
        row = rows.get(name)
        if row is None:
            raise BenchError(f"limits file {path} has no {name} row")
        if row.get("figure") != figure:
            raise BenchError(f"the {name} row of {path} judges {row.get('figure')!r}, not {figure}")
        maximum = row.get("max")
        if isinstance(maximum, bool) or not isinstance(maximum, (int, float)) \
                or not math.isfinite(maximum):
            raise BenchError(f"the {name} row of {path} has no numeric max, got {maximum!r}")
        bounds[name] = float(maximum)
    return bounds


def read_samples(text: str) -> dict:
    """The 128 THD samples of each array, from the table of every mid-hold instant."""
    table = thd_post.read_table(text)
    record = table[table[:, 0] >= FIRST_SAMPLE - 1e-12]
    if len(record) != thd_post.SAMPLES:
        raise BenchError(f"{len(record)} samples from {FIRST_SAMPLE * 1e9:g} ns on, "
                         f"expected {thd_post.SAMPLES}")
    return {name: record[:, 1 + k] for k, name in enumerate(ARRAYS)}


def meets(thd_dbc: float, error_pct: float, bounds: dict) -> int:
    return int(thd_dbc <= bounds["thd"] and error_pct <= bounds["settling"])


def figures(log: str, record: str, path: Path = LIMITS) -> list:
    bounds = limits(path)
    errors = settle_post.read_errors(log)
    samples = read_samples(record)
    thd = {name: thd_post.thd_db(thd_post.fft_powers(samples[name])) for name in ARRAYS}
    error_array = settle_post.worst(errors)
    thd_array = thd_post.worst(thd)
    return [("meets", meets(thd[thd_array], errors[error_array], bounds)),
            ("thd_dbc", f"{thd[thd_array]:.3f}"),
            ("error_pct", f"{errors[error_array]:.6g}"),
            ("thd_b1_dbc", f"{thd['b1']:.3f}"),
            ("thd_c1_dbc", f"{thd['c1']:.3f}")]


def main() -> int:
    return run("mc_post", figures, ("run.log", RECORD))


if __name__ == "__main__":
    sys.exit(main())
