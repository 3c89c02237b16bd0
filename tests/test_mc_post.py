import sys
from pathlib import Path

import numpy as np
import post_scripts
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import mc_post  # noqa: E402
from runlog import BenchError  # noqa: E402

LIMITS = """
[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -60

[[spec]]
name = "settling"
figure = "settle.error_pct"
max = 0.05
"""


def log(b1=0.003, c1=0.004):
    return f"start = -0.5\nerror_b1_pct = {b1}\nerror_c1_pct = {c1}\n"


def tone(thd_dbc):
    """128 coherent samples of a 0.5 V tone with a third harmonic thd_dbc below it."""
    n = np.arange(mc_post.thd_post.SAMPLES)
    phase = 2 * np.pi * mc_post.thd_post.CYCLES * n / mc_post.thd_post.SAMPLES
    return 0.5 * np.sin(phase) + 0.5 * 10 ** (thd_dbc / 20) * np.sin(3 * phase + 0.3)


def record(thd_b1=-80.0, thd_c1=-90.0, warm_up=7):
    """Every mid-hold instant from 0 ns, the first warm_up of them before the THD record."""
    arrays = [np.concatenate([np.full(warm_up, 0.5), tone(thd)]) for thd in (thd_b1, thd_c1)]
    rows = ["time across_b1 across_c1"]
    rows += [f"{k * 25e-9:.6e} {b1:.12e} {c1:.12e}" for k, (b1, c1) in enumerate(zip(*arrays))]
    return "\n".join(rows) + "\n"


def run_post(tmp_path, text, samples):
    if samples is not None:
        (tmp_path / "mc_samples.txt").write_text(samples)
    return post_scripts.run_post("mc_post.py", tmp_path, text)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_limits_come_from_the_specification():
    assert mc_post.limits() == {"thd": -60.0, "settling": 0.05}


def test_good_sample_meets(tmp_path):
    values = figures(run_post(tmp_path, log(), record()))
    assert values["meets"] == 1
    assert values["thd_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert values["error_pct"] == pytest.approx(0.004)


@pytest.mark.parametrize("thd,meets", [(-59.95, 0), (-60.05, 1)])
def test_thd_just_past_and_just_inside(tmp_path, thd, meets):
    values = figures(run_post(tmp_path, log(), record(thd_b1=thd)))
    assert values["meets"] == meets
    assert values["thd_dbc"] == pytest.approx(thd, abs=0.005)


@pytest.mark.parametrize("error,meets", [(0.0501, 0), (0.0499, 1)])
def test_settling_just_past_and_just_inside(tmp_path, error, meets):
    values = figures(run_post(tmp_path, log(c1=error), record()))
    assert values["meets"] == meets
    assert values["error_pct"] == pytest.approx(error)


@pytest.mark.parametrize("thd_b1,thd_c1", [(-70.0, -85.0), (-85.0, -70.0)])
def test_worse_array_sets_the_thd_in_either_order(tmp_path, thd_b1, thd_c1):
    values = figures(run_post(tmp_path, log(), record(thd_b1, thd_c1)))
    assert values["thd_dbc"] == pytest.approx(-70.0, abs=0.01)


@pytest.mark.parametrize("b1,c1", [(0.06, 0.001), (0.001, 0.06)])
def test_worse_array_sets_the_error_in_either_order(tmp_path, b1, c1):
    values = figures(run_post(tmp_path, log(b1, c1), record()))
    assert values["error_pct"] == pytest.approx(0.06)
    assert values["meets"] == 0


def test_missing_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.split("[[spec]]\nname = \"settling\"")[0])
    with pytest.raises(BenchError, match="no settling row"):
        mc_post.figures(log(), record(), path)


@pytest.mark.parametrize("text,message", [
    (LIMITS.replace("max = -60", "min = -60"), "no numeric max"),
    (LIMITS.replace("max = 0.05", 'max = "0.05"'), "no numeric max"),
    (LIMITS.replace("thd.thd_dbc", "hold.feedthrough_db"), "judges"),
    ("[[spec]\nname = ", "not readable TOML"),
])
def test_garbled_limit_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        mc_post.limits(path)


def test_absent_limits_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot be read"):
        mc_post.limits(tmp_path / "none.toml")


@pytest.mark.parametrize("text", [
    log().replace("error_c1_pct = 0.004\n", ""),
    log(c1="nan0x"),
    log(c1=-0.001),
])
def test_missing_or_unreadable_settling_figure_fails(tmp_path, text):
    result = run_post(tmp_path, text, record())
    assert result.returncode != 0
    assert "mc_post" in result.stderr
    assert "meets" not in result.stdout


def test_missing_record_fails(tmp_path):
    assert run_post(tmp_path, log(), None).returncode != 0


@pytest.mark.parametrize("mangle", [
    lambda text: text.replace("across_c1", "across_x"),
    lambda text: text.replace(text.splitlines()[60].split()[1], "garbage"),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.replace(text.splitlines()[40].split()[2], "nan"),
])
def test_garbled_record_fails(tmp_path, mangle):
    result = run_post(tmp_path, log(), mangle(record()))
    assert result.returncode != 0
    assert "meets" not in result.stdout


def test_record_with_a_gap_fails(tmp_path):
    lines = record().splitlines()
    result = run_post(tmp_path, log(), "\n".join(lines[:30] + lines[31:]) + "\n")
    assert result.returncode != 0
