import sys
import tomllib
from pathlib import Path

import post_scripts
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dac_post  # noqa: E402

UNIT = 24992.5


def limit() -> float:
    rows = tomllib.loads((ROOT / "signoff" / "sampler.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "dac_ratio")


def log(p=None, n=None, own_p=None, own_n=None, extra=""):
    p = p or [UNIT] * 8
    n = n or [UNIT] * 8
    own_p = own_p or [UNIT] * 8
    own_n = own_n or [UNIT] * 8
    lines = ["Reference value :  1.00000e+06"]
    for side, weights, own in (("p", p, own_p), ("n", n, own_n)):
        for k in range(8):
            lines += [f"weight_af_dac{side}{k} = {weights[k]}", f"own_af_dac{side}{k} = {own[k]}"]
    return "\n".join(lines) + "\n" + extra


def run_post(tmp_path, text):
    return post_scripts.run_post("dac_post.py", tmp_path, text)


def figures(result) -> dict:
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_equal_units_read_an_exact_zero(tmp_path):
    values = figures(run_post(tmp_path, log()))
    assert values["unit_error_pct"] == "0.00000"
    assert values["own_plate_error_pct"] == "0.00000"
    assert float(values["mean_p_ff"]) == pytest.approx(UNIT / 1000)


def test_one_heavy_unit_against_its_side_mean():
    # seven units at 25000 aF and one at 25008 give a mean of 25001 and 0.028 % on the heavy one
    weights = dac_post.read_charges(log(p=[25000.0] * 7 + [25008.0]), dac_post.WEIGHT, "weight")
    unit, value = dac_post.worst(weights)
    assert unit == "dacp7"
    assert value == pytest.approx(100 * (25008 / 25001 - 1))


@pytest.mark.parametrize("p,n,unit", [
    ([25010.0] + [25000.0] * 7, [25000.0] * 7 + [25004.0], 0),
    ([25000.0] * 7 + [25004.0], [25010.0] + [25000.0] * 7, 8),
])
def test_worse_unit_wins_in_either_order(tmp_path, p, n, unit):
    values = figures(run_post(tmp_path, log(p, n)))
    assert int(values["worst_unit"]) == unit
    assert float(values["unit_error_pct"]) == pytest.approx(100 * (25010 / 25001.25 - 1), abs=1e-5)


def test_light_unit_counts_by_magnitude(tmp_path):
    # one unit 16 aF light is 0.056 % below its side's mean of 24998 aF
    values = figures(run_post(tmp_path, log(n=[24984.0] + [25000.0] * 7)))
    assert int(values["worst_unit"]) == 8
    assert float(values["unit_error_pct"]) == pytest.approx(100 * (1 - 24984 / 24998), abs=1e-5)


def test_summing_node_and_own_plate_are_read_apart(tmp_path):
    # 50 aF into b1p moves the weight of dacp0 and leaves its charge into sump alone
    values = figures(run_post(tmp_path, log(p=[UNIT + 50] + [UNIT] * 7)))
    assert float(values["unit_error_pct"]) == pytest.approx(100 * 50 * 7 / 8 / (UNIT + 50 / 8), abs=1e-5)
    assert values["own_plate_error_pct"] == "0.00000"


@pytest.mark.parametrize("ratio,past", [(1.0010005, True), (1.0009995, False)])
def test_figure_either_side_of_the_limit(tmp_path, ratio, past):
    # the seven light units give back what the heavy one takes, so the mean stays at 25000 aF
    heavy = 25000 * ratio
    light = (8 * 25000 - heavy) / 7
    value = float(figures(run_post(tmp_path, log(n=[light] * 3 + [heavy] + [light] * 4)))["unit_error_pct"])
    assert value == pytest.approx(100 * (ratio - 1), abs=1e-5)
    assert (value > limit()) is past


@pytest.mark.parametrize("text,words", [
    (None, "run.log"),
    ("", "no weight printed"),
    (log().replace("weight_af_dacn3 = 24992.5", "weight_af_dacn3 = 2.5e4.1"), "unreadable"),
    (log().replace("weight_af_dacp2 = 24992.5\n", ""), "no weight printed for unit dacp2"),
    (log().replace("own_af_dacn7 = 24992.5\n", ""), "no own-plate charge printed for unit dacn7"),
    (log().replace("weight_af_dacp6 = 24992.5", "weight_af_dacp6 ="), "no weight printed for unit dacp6"),
    (log(extra="weight_af_dacp2 = 24992.5\n"), "repeated"),
    (log().replace("weight_af_dacp5 = 24992.5", "weight_af_dacp5 = 0"), "non-positive"),
    (log().replace("weight_af_dacp5 = 24992.5", "weight_af_dacp5 = -24992.5"), "non-positive"),
    (log().replace("weight_af_dacp5 = 24992.5", "weight_af_dacp5 = nan"), "non-positive"),
    (log(extra="weight_af_dacq1 = 24992.5\n"), "unknown"),
])
def test_missing_or_garbled_log_fails(tmp_path, text, words):
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert words in result.stderr
    assert "unit_error_pct" not in result.stdout
