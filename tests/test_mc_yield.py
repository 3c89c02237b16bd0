import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import mc_yield  # noqa: E402


def record(hd2_b1=-100.0, hd2_c1=-110.0, warm_up=7):
    """Every mid-hold instant of an mc run, with a second harmonic hd2 dBc below a 0.5 V tone."""
    n = np.arange(128)
    phase = 2 * np.pi * 31 * n / 128
    arrays = [np.concatenate([np.zeros(warm_up),
                              0.5 * np.sin(phase) + 0.5 * 10 ** (hd2 / 20) * np.cos(2 * phase)])
              for hd2 in (hd2_b1, hd2_c1)]
    rows = ["time across_b1 across_c1"]
    rows += [f"{k * 25e-9:.6e} {b1:.12e} {c1:.12e}" for k, (b1, c1) in enumerate(zip(*arrays))]
    return "\n".join(rows) + "\n"


def write_samples(root, figures, hd2=None):
    """One sample folder for each (meets, thd_dbc, error_pct), numbered from 1."""
    for number, (meets, thd, error) in enumerate(figures, start=1):
        folder = root / f"ss_lv_cold_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(
            f"meets = {meets}\nthd_dbc = {thd}\nerror_pct = {error}\nthd_b1_dbc = {thd}\n")
        (folder / "mc_samples.txt").write_text(record(*(hd2[number - 1] if hd2 else ())))
    return root


def run(root, count, capsys):
    status = mc_yield.main([str(root), str(count)])
    captured = capsys.readouterr()
    lines = dict(line.split(" = ", 1) for line in captured.out.splitlines())
    return status, lines, captured.err


def test_yield_of_each_row(tmp_path, capsys):
    root = write_samples(tmp_path, [(1, -90, 0.001), (0, -59.9, 0.001), (0, -90, 0.0501),
                                    (1, -60.1, 0.0499)])
    status, lines, _ = run(root, 4, capsys)
    assert status == 0
    assert lines["thd_yield"].startswith("0.7500  (3 of 4")
    assert lines["settling_yield"].startswith("0.7500  (3 of 4")
    assert lines["mc_yield"].startswith("0.5000  (2 of 4")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sample_in_either_order(tmp_path, capsys, order):
    figures = [(1, -80, 0.002), (1, -70, 0.004)]
    figures = [figures[k] for k in order]
    status, lines, _ = run(write_samples(tmp_path, figures), 2, capsys)
    assert status == 0
    worse = order.index(1) + 1
    assert lines["thd_yield"].endswith(f"worst -70.000 dBc in sample {worse})")
    assert lines["settling_yield"].endswith(f"worst 0.004 % in sample {worse})")


def test_missing_sample_fails(tmp_path, capsys):
    status, _, error = run(write_samples(tmp_path, [(1, -90, 0.001)] * 3), 4, capsys)
    assert status == 1
    assert "missing [4]" in error


def test_empty_run_fails(tmp_path, capsys):
    status, _, error = run(tmp_path, 40, capsys)
    assert status == 1
    assert "no sample folders" in error


@pytest.mark.parametrize("text", [
    "meets = 1\nthd_dbc = -90\n",
    "meets = 1\nthd_dbc = -9x0\nerror_pct = 0.001\n",
    "meets = 0.5\nthd_dbc = -90\nerror_pct = 0.001\n",
    "meets = 1\nthd_dbc = -90\nthd_dbc = -80\nerror_pct = 0.001\n",
])
def test_garbled_sample_fails(tmp_path, capsys, text):
    root = write_samples(tmp_path, [(1, -90, 0.001)] * 2)
    (root / "ss_lv_cold_sample_2" / "post.log").write_text(text)
    status, lines, _ = run(root, 2, capsys)
    assert status == 1
    assert "mc_yield" not in lines


def test_meets_that_disagrees_with_its_figures_fails(tmp_path, capsys):
    status, _, error = run(write_samples(tmp_path, [(1, -50, 0.001)]), 1, capsys)
    assert status == 1
    assert "disagrees" in error


def test_sample_without_post_log_fails(tmp_path, capsys):
    root = write_samples(tmp_path, [(1, -90, 0.001)] * 2)
    (root / "ss_lv_cold_sample_1" / "post.log").unlink()
    status, _, error = run(root, 2, capsys)
    assert status == 1
    assert "no readable post.log" in error


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_second_harmonic_in_either_order(tmp_path, capsys, order):
    hd2 = [(-100.0, -110.0), (-112.0, -69.9)]
    hd2 = [hd2[k] for k in order]
    status, lines, _ = run(write_samples(tmp_path, [(1, -90, 0.001)] * 2, hd2), 2, capsys)
    assert status == 0
    worse = order.index(1) + 1
    assert lines["hd2_worst_dbc"] == f"-69.900  (sample {worse}, 1 of 2 above -70 dBc)"


def test_second_harmonic_just_inside_the_budget(tmp_path, capsys):
    status, lines, _ = run(write_samples(tmp_path, [(1, -90, 0.001)], [(-70.1, -90.0)]), 1, capsys)
    assert status == 0
    assert lines["hd2_worst_dbc"] == "-70.100  (sample 1, 0 of 1 above -70 dBc)"


@pytest.mark.parametrize("text", [None, "time across_b1 across_c1\n0 0.1 0.1\n"])
def test_sample_without_a_usable_record_fails(tmp_path, capsys, text):
    root = write_samples(tmp_path, [(1, -90, 0.001)] * 2)
    target = root / "ss_lv_cold_sample_2" / "mc_samples.txt"
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    status, _, error = run(root, 2, capsys)
    assert status == 1
    assert "ss_lv_cold_sample_2" in error
