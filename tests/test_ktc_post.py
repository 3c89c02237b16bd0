import math
import sys
from pathlib import Path

import post_scripts
import pytest

from resin.sizing import ktc

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import ktc_post  # noqa: E402

DEVICE = "onoise_total.m.xdut.xmsum_{array}p[0].msky130_fd_pr__nfet_01v8_lvt"


def shares(array="b1", total=2.6857e-08, device=1.1e-09, extra=""):
    name = DEVICE.format(array=array)
    return (f"inoise_total = 5.5e-05\n{name.replace('onoise', 'inoise')} = 3.5e-07\n"
            f"onoise_total = {total}\n{name} = {device}\n{name}.id = {device}\n"
            f"{name}.1overf = 0.000000e+00\n{extra}")


def log(b1=2.6857e-08, c1=1.0824e-08, extra=""):
    return f"b1_noise_v2 = {b1}\nc1_noise_v2 = {c1}\nb1_wide_noise_v2 = {b1}\nc1_wide_noise_v2 = {c1}\n{extra}"


def run_post(tmp_path, text=None, b1=None, c1=None, write=("run.log", "b1", "c1")):
    text = log() if text is None else text
    b1 = shares("b1") if b1 is None else b1
    c1 = shares("c1", 1.0824e-08) if c1 is None else c1
    for array, content in (("b1", b1), ("c1", c1)):
        if array in write:
            (tmp_path / f"ktc_{array}.txt").write_text(content)
    return post_scripts.run_post("ktc_post.py", tmp_path, text if "run.log" in write else None)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def totals_for(snr: float, b1_share: float = 0.7) -> tuple:
    """Differential noise across b1 and c1 that gives snr, split between the arrays."""
    in_band = 0.5 * ktc_post.AMPLITUDE ** 2 / 10 ** (snr / 10)
    both = in_band * ktc_post.OSR / ktc_post.PHASES
    return both * b1_share, both * (1 - b1_share)


def test_snr_of_the_two_arrays():
    noise = {"b1": 2.6857e-08, "c1": 1.0824e-08}
    in_band = 2 * (2.6857e-08 + 1.0824e-08) / 16
    assert ktc_post.snr_db(noise) == pytest.approx(10 * math.log10(0.125 / in_band))
    assert ktc_post.snr_db(noise) == pytest.approx(74.239, abs=0.001)


def test_ideal_arrays_give_eq_4():
    boltzmann_t = 1.380649e-23 * 300.0
    noise = {"b1": 2 * boltzmann_t / 240e-15, "c1": 2 * boltzmann_t / 600e-15}
    assert ktc_post.snr_db(noise) == pytest.approx(ktc.snr_db(0.5, ca=660e-15, temperature=300.0), abs=1e-9)


def test_figures_from_the_run(tmp_path):
    values = figures(run_post(tmp_path))
    assert values["snr_db"] == pytest.approx(74.239, abs=0.001)
    assert values["b1_noise_uv"] == pytest.approx(math.sqrt(2.6857e-08) * 1e6, abs=0.001)
    assert values["c1_noise_uv"] == pytest.approx(math.sqrt(1.0824e-08) * 1e6, abs=0.001)
    assert values["band_change_pct"] == 0


@pytest.mark.parametrize("snr,meets", [(75.99, False), (76.01, True)])
def test_figure_either_side_of_the_stretch_limit(tmp_path, snr, meets):
    b1, c1 = totals_for(snr)
    values = figures(run_post(tmp_path, log(b1, c1), shares("b1", b1), shares("c1", c1)))
    assert values["snr_db"] == pytest.approx(snr, abs=0.001)
    assert ktc.meets_limit(values["snr_db"], ktc.snr_limit()) is meets


@pytest.mark.parametrize("b1_change,c1_change,array", [(0.05, 0.02, "b1"), (0.02, 0.05, "c1")])
def test_greater_band_change_wins_in_either_order(b1_change, c1_change, array):
    noise = {"b1": 2e-08, "c1": 1e-08}
    wide = {"b1": 2e-08 * (1 + b1_change / 100), "c1": 1e-08 * (1 + c1_change / 100)}
    name, change = ktc_post.band_change_pct(noise, wide)
    assert name == array
    assert change == pytest.approx(0.05)


@pytest.mark.parametrize("change,fails", [(0.099, False), (0.101, True)])
def test_band_change_just_either_side_of_its_tolerance(tmp_path, change, fails):
    text = log().replace("c1_wide_noise_v2 = 1.0824e-08", f"c1_wide_noise_v2 = {1.0824e-08 * (1 + change / 100)}")
    result = run_post(tmp_path, text)
    assert (result.returncode != 0) is fails
    if fails:
        assert "has not converged" in result.stderr


@pytest.mark.parametrize("case,words", [
    (dict(write=("b1", "c1")), "run.log"),
    (dict(write=("run.log", "c1")), "ktc_b1.txt"),
    (dict(write=("run.log", "b1")), "ktc_c1.txt"),
    (dict(text=""), "no wide-band noise printed"),
    (dict(text=log().replace("c1_wide_noise_v2", "c1_narrow")), "no wide-band noise printed for array c1"),
    (dict(text=log(c1="1.08e-0B")), "unreadable wide-band noise"),
    (dict(text=log(c1="nan")), "non-positive"),
    (dict(text=log(c1=-1.0824e-08)), "non-positive"),
    (dict(text=log(extra="b1_wide_noise_v2 = 2.7e-08\n")), "repeated"),
    (dict(b1=""), "no onoise_total for b1"),
    (dict(b1=shares("b1").replace("onoise_total =", "onoise_totl =")), "no onoise_total for b1"),
    (dict(b1=shares("b1", total="2.68e-0B")), "unreadable noise share for b1"),
    (dict(b1=shares("b1", device="nan")), "not a finite, non-negative noise"),
    (dict(c1=shares("c1", 1.0824e-08, device="-nan")), "not a finite, non-negative noise"),
    (dict(c1=shares("c1", 1.0824e-08, device=-2.1e-10)), "not a finite, non-negative noise"),
    (dict(b1=shares("b1", total=-2.6857e-08)), "not a finite, non-negative noise"),
    (dict(b1=shares("b1", total=0)), "is not positive"),
    (dict(b1=shares("b1", extra="onoise_total = 2.6857e-08\n")), "printed twice"),
    (dict(b1="onoise_total = 2.6857e-08\n"), "no device shares for b1"),
])
def test_missing_garbled_or_negative_noise_fails(tmp_path, case, words):
    result = run_post(tmp_path, **case)
    assert result.returncode != 0
    assert words in result.stderr
    assert "snr_db" not in result.stdout
