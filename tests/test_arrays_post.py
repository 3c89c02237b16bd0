import sys
from pathlib import Path

import post_scripts
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import arrays_post  # noqa: E402


def log(p=None, n=None, extra=""):
    p = p or [25000.0] * 8
    n = n or [25000.0] * 8
    lines = ["ngspice run", "b1c1_error_pct = 0.019"]
    lines += [f"charge_af_vdp{k} = {v}" for k, v in enumerate(p)]
    lines += [f"charge_af_vdn{k} = {v}" for k, v in enumerate(n)]
    return "\n".join(lines) + "\n" + extra


def run_post(tmp_path, text):
    return post_scripts.run_post("arrays_post.py", tmp_path, text)


def test_one_heavy_unit_against_its_side_mean():
    # seven units at 25000 aF and one at 25008 give a mean of 25001 and 0.028 % on the heavy one
    charges = arrays_post.read_charges(log(p=[25000.0] * 7 + [25008.0]))
    unit, value = arrays_post.worst(charges)
    assert unit == "p7"
    assert value == pytest.approx(100 * (25008 / 25001 - 1))


@pytest.mark.parametrize("p,n,unit", [
    ([25010.0] + [25000.0] * 7, [25000.0] * 7 + [25004.0], "p0"),
    ([25000.0] * 7 + [25004.0], [25010.0] + [25000.0] * 7, "n0"),
])
def test_worse_side_wins_in_either_order(p, n, unit):
    assert arrays_post.worst(arrays_post.read_charges(log(p, n)))[0] == unit


def test_light_unit_counts_by_magnitude():
    # one unit 16 aF light: 0.056 % below the mean, beside seven units 0.008 % above it
    charges = arrays_post.read_charges(log(n=[24984.0] + [25000.0] * 7))
    unit, value = arrays_post.worst(charges)
    assert unit == "n0"
    assert value == pytest.approx(100 * (1 - 24984 / 24998))
    assert value > 0


def test_figure_just_past_the_limit(tmp_path):
    # the seven light units give back what the heavy one takes, so the mean stays at 25000 aF
    heavy = 25000 * 1.001001
    light = (8 * 25000 - heavy) / 7
    result = run_post(tmp_path, log(p=[heavy] + [light] * 7))
    assert result.returncode == 0
    assert "dac_error_pct = 0.10010" in result.stdout
    assert "dac_worst_unit = 0" in result.stdout


@pytest.mark.parametrize("text,words", [
    (None, "run.log"),
    ("", "no charge printed"),
    (log().replace("charge_af_vdn3 = 25000.0", "charge_af_vdn3 = 2.5e4.1"), "unreadable"),
    (log().replace("charge_af_vdp2 = 25000.0\n", ""), "no charge printed for unit p2"),
    (log(extra="charge_af_vdp2 = 25000\n"), "repeated"),
    (log().replace("charge_af_vdp5 = 25000.0", "charge_af_vdp5 = 0"), "non-positive"),
    (log().replace("charge_af_vdp5 = 25000.0", "charge_af_vdp5 = nan"), "non-positive"),
    (log(extra="charge_af_vdq1 = 25000\n"), "unknown"),
])
def test_missing_or_garbled_log_fails(tmp_path, text, words):
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert words in result.stderr
    assert "dac_error_pct" not in result.stdout
