import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import alpha_report  # noqa: E402
from runlog import BenchError  # noqa: E402

from resin.sizing import spice  # noqa: E402

CORNERS = [corner.name for corner in spice.corners()]


def write_run(folder, values, skip=()):
    for corner in CORNERS:
        if corner in skip:
            continue
        lo, hi, driver = values.get(corner, (0.93, 0.94, 0.92))
        log = folder / "spec" / "alpha" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"gate_lo_v = 1.4\nalpha_lo = {lo}\nalpha_hi = {hi}\nalpha_min = {min(lo, hi)}\n"
                       f"alpha_driver = {driver}\n")
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(BENCHES / "alpha_report.py"), str(folder)],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1])


@pytest.mark.parametrize("first,second", [(0.91, 0.95), (0.95, 0.91)])
def test_least_in_both_orders(tmp_path, first, second):
    values = {"tt": (first, 0.94, second), "ff_hot": (second, 0.94, first)}
    found = alpha_report.read_run(write_run(tmp_path, values), CORNERS)
    low = "tt" if first < second else "ff_hot"
    high = "ff_hot" if low == "tt" else "tt"
    assert alpha_report.least(found, "alpha_lo") == (low, 0.91)
    assert alpha_report.least(found, "alpha_driver") == (high, 0.91)


@pytest.mark.parametrize("value,status,words", [
    (0.9, 0, "alpha holds 0.9 at every corner"),
    (0.89999, 1, "alpha falls below 0.9"),
])
def test_either_side_of_the_limit(tmp_path, value, status, words):
    result = run(write_run(tmp_path, {"ss_hot": (0.93, 0.94, value)}))
    assert result.returncode == status
    assert words in result.stdout
    assert f"least alpha_driver = {value:.5f} at ss_hot" in result.stdout


def test_missing_corner_fails(tmp_path):
    result = run(write_run(tmp_path, {}, skip=("fs_cold",)))
    assert result.returncode == 1
    assert "no run log for fs_cold" in result.stderr


@pytest.mark.parametrize("text,words", [
    ("alpha_lo = 0.93\nalpha_hi = 0.94\n", "no alpha printed for ff_hot alpha_driver"),
    ("alpha_lo = 0.93\nalpha_hi = 0.9x4\nalpha_driver = 0.92\n", "unreadable alpha for ff_hot alpha_hi"),
    ("alpha_lo = 0.93\nalpha_lo = 0.93\nalpha_hi = 0.94\nalpha_driver = 0.92\n", "repeated or impossible"),
    ("alpha_lo = -0.93\nalpha_hi = 0.94\nalpha_driver = 0.92\n", "repeated or impossible"),
])
def test_garbled_log_fails(tmp_path, text, words):
    folder = write_run(tmp_path, {})
    (folder / "spec" / "alpha" / "ff_hot" / "run.log").write_text(text)
    result = run(folder)
    assert result.returncode == 1
    assert words in result.stderr


def test_no_corners_fails(tmp_path):
    with pytest.raises(BenchError):
        alpha_report.read_run(tmp_path, [])


def write_block_run(folder, corner, values):
    log = folder / "spec" / "alpha_block" / corner / "run.log"
    log.parent.mkdir(parents=True)
    lo, hi, driver = values
    log.write_text(f"alpha_lo = {lo}\nalpha_hi = {hi}\nalpha_min = {min(lo, hi)}\nalpha_driver = {driver}\n")
    return folder


def run_block(folder, *corners):
    options = [word for corner in corners for word in ("--corner", corner)]
    return subprocess.run([sys.executable, str(BENCHES / "alpha_report.py"), str(folder), "--bench", "alpha_block",
                           *options], capture_output=True, text=True, cwd=Path(__file__).parents[1])


@pytest.mark.parametrize("value,status,words", [
    (0.9, 0, "alpha holds 0.9 at ff_hot"),
    (0.89999, 1, "alpha falls below 0.9 at ff_hot"),
])
def test_block_run_at_one_corner(tmp_path, value, status, words):
    result = run_block(write_block_run(tmp_path, "ff_hot", (0.93, value, 0.95)), "ff_hot")
    assert result.returncode == status
    assert words in result.stdout
    assert f"least alpha_hi = {value:.5f} at ff_hot" in result.stdout


def test_block_run_reads_only_its_own_folder(tmp_path):
    write_run(tmp_path, {})
    result = run_block(tmp_path, "ff_hot")
    assert result.returncode == 1
    assert "no run log for ff_hot" in result.stderr


def test_unknown_corner_fails(tmp_path):
    result = run_block(write_block_run(tmp_path, "ff_hot", (0.93, 0.94, 0.95)), "nocorner")
    assert result.returncode == 1
    assert "no corner nocorner" in result.stderr
