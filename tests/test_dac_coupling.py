import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).parents[1] / "benches"
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(BENCHES))
import dac_coupling  # noqa: E402


def run(path):
    return subprocess.run([sys.executable, str(BENCHES / "dac_coupling.py"), str(path)],
                          capture_output=True, text=True)


def test_pieces_and_both_orders_add_up():
    found = dac_coupling.couplings((CASES / "dac_coupling.spice").read_text())
    assert found["dacp0"] == pytest.approx(480.0)
    assert found["dacp3"] == pytest.approx(480.0)
    assert found["dacp5"] == pytest.approx(484.0)
    assert found["dacn2"] == pytest.approx(458.0)
    assert found["dacn7"] == pytest.approx(470.0)
    spread = dac_coupling.spreads(found)
    assert spread["p"] == pytest.approx(4.0)
    assert spread["n"] == pytest.approx(12.0)


def test_spread_over_budget_fails():
    result = run(CASES / "dac_coupling.spice")
    assert result.returncode == 1
    assert "spread_p_af = 4.0000" in result.stdout
    assert "spread_n_af = 12.0000" in result.stdout
    assert "spread over budget" in result.stdout


@pytest.mark.parametrize("value,spread,status,words", [
    ("4.605e-16", "9.5000", 0, "spread within budget"),
    ("4.595e-16", "10.5000", 1, "spread over budget"),
])
def test_spread_either_side_of_the_budget(tmp_path, value, spread, status, words):
    text = (CASES / "dac_coupling.spice").read_text().replace(
        "dacn2 sumn 4.58e-16", f"dacn2 sumn {value}")
    (tmp_path / "mim_dac.spice").write_text(text)
    result = run(tmp_path / "mim_dac.spice")
    assert result.returncode == status
    assert f"spread_n_af = {spread}" in result.stdout
    assert words in result.stdout


@pytest.mark.parametrize("edit,words", [
    (("Cw0 dacp0 sump 4.8e-16", "Cw0 dacp0 sump"), "without two nets"),
    (("Cw0 dacp0 sump 4.8e-16", "Cw0 dacp0 sump 4.8x-16"), "unreadable capacitance"),
    (("Cw0 dacp0 sump 4.8e-16", "Cw0 dacp0 sumn 4.8e-16"), "dacp0"),
])
def test_garbled_netlist_fails(tmp_path, edit, words):
    text = (CASES / "dac_coupling.spice").read_text().replace(*edit)
    (tmp_path / "mim_dac.spice").write_text(text)
    result = run(tmp_path / "mim_dac.spice")
    assert result.returncode == 1
    assert words in result.stderr
    assert "spread" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "mim_dac.spice")
    assert result.returncode == 1
    assert "mim_dac.spice" in result.stderr
    assert "spread" not in result.stdout
