import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).parents[1] / "benches"
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(BENCHES))
import node_cap  # noqa: E402

BOOTSTRAP = (CASES / "node_cap_bootstrap.spice").read_text()
DRIVER = (CASES / "node_cap_driver.spice").read_text()


def run(*args):
    return subprocess.run([sys.executable, str(BENCHES / "node_cap.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_pieces_and_both_orders_add_up_by_hand():
    # 2 + 0.5 + 0.25 + 0.125 fF; the capacitor between two pieces of gate is inside the net
    assert node_cap.wiring(BOOTSTRAP, "gate") == pytest.approx(2.875e-15)
    assert node_cap.wiring(DRIVER, "gate") == pytest.approx(5e-15)
    assert node_cap.wiring(BOOTSTRAP, "top") == pytest.approx(3.25e-15)


def test_units_counted_with_their_multiplier():
    assert node_cap.mim_units(BOOTSTRAP) == 4
    assert node_cap.mim_units(DRIVER) == 3


def test_cli_prints_the_wiring():
    result = run("wiring", CASES / "node_cap_bootstrap.spice", "gate")
    assert result.returncode == 0
    assert result.stdout.strip() == "gate_wiring_ff = 2.875"


def test_missing_net_fails():
    result = run("wiring", CASES / "node_cap_bootstrap.spice", "sum_gate")
    assert result.returncode == 1
    assert "no extracted capacitor on the net 'sum_gate'" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run("wiring", tmp_path / "absent.spice", "gate")
    assert result.returncode == 1


@pytest.mark.parametrize("edit,words", [
    (("Cw1 vdd gate__label9xt0 0.5f", "Cw1 vdd gate__label9xt0"), "without two nets"),
    (("Cw1 vdd gate__label9xt0 0.5f", "Cw1 vdd gate__label9xt0 0.5x-3"), "unreadable capacitance"),
    (("Cw1 vdd gate__label9xt0 0.5f", "Cw1 vdd gate__label9xt0 0.5f extra"), "unreadable words"),
    (("Cw1 vdd gate__label9xt0 0.5f", "Cw1 vdd gate__label9xt0 -0.5f"), "negative"),
])
def test_garbled_capacitor_fails(tmp_path, edit, words):
    path = tmp_path / "bootstrap.spice"
    path.write_text(BOOTSTRAP.replace(*edit))
    result = run("wiring", path, "gate")
    assert result.returncode == 1
    assert words in result.stderr


@pytest.mark.parametrize("edit,words", [
    (("l=3.725 w=3.725 m=2", "l=3.725 w=3.385 m=2"), "not 3.725 um square"),
    (("l=3.725 w=3.725 m=2", "l=3.725 w=3.725 m=1.5"), "not a whole number"),
    (("l=3.725 w=3.725 m=2", "l=3.725 m=2"), "without w and l"),
])
def test_garbled_unit_fails(edit, words):
    with pytest.raises(node_cap.NetlistError, match=words):
        node_cap.mim_units(BOOTSTRAP.replace(*edit))


def test_netlist_without_units_fails():
    with pytest.raises(node_cap.NetlistError, match="no sky130_fd_pr__cap_mim_m3_1 unit"):
        node_cap.mim_units(DRIVER.replace("top bottom", "vdd vss"))


@pytest.mark.parametrize("model,bench,expected", [
    (2.01, 1.0, False), (1.99, 1.0, True), (0.499, 1.0, False), (0.501, 1.0, True), (1.0, 0.0, False),
])
def test_factor_of_two_either_side(model, bench, expected):
    assert node_cap.within(model, bench) is expected


def test_compare_by_hand():
    # Cp = 15.3 fF of devices plus 2.875 fF of wiring, Cb = 4 x 25 fF, so alpha 100 / 118.175 reads a ratio of 1;
    # the driver has 69.2 fF of devices and 5 fF of wiring on 3 x 25 fF
    alphas = {"alpha_hi": 100 / 118.175, "alpha_lo": 100 / (118.175 + 18.175), "alpha_driver": 75 / 149.2}
    rows = node_cap.compare(BOOTSTRAP, DRIVER, alphas, 1e-15, 0.3e-15, 25e-15)
    by_name = {row[5]: row for row in rows}
    assert by_name["alpha_hi"][3] == pytest.approx(18.175e-15)
    assert by_name["alpha_hi"][6] == pytest.approx(18.175e-15)
    assert by_name["alpha_hi"][7] is True
    assert by_name["alpha_lo"][6] == pytest.approx(36.35e-15)
    assert by_name["alpha_lo"][7] is True
    assert by_name["alpha_driver"][3] == pytest.approx(74.2e-15)
    assert by_name["alpha_driver"][6] == pytest.approx(74.2e-15)


def test_compare_outside_a_factor_of_two():
    alphas = {"alpha_hi": 0.99, "alpha_lo": 0.99, "alpha_driver": 75 / 149.2}
    rows = node_cap.compare(BOOTSTRAP, DRIVER, alphas, 1e-15, 0.3e-15, 25e-15)
    assert [row[7] for row in rows] == [False, False, True]


@pytest.mark.parametrize("text,words", [
    ("alpha_lo = 0.9\nalpha_hi = 0.91\n", "no alpha_driver"),
    ("alpha_lo = 0.9\nalpha_hi = 0.91\nalpha_driver = nan\nalpha_driver = 0.9\n", "alpha_driver"),
    ("alpha_lo = 0.9\nalpha_hi = 1.2\nalpha_driver = 0.9\n", "impossible alpha_hi"),
    ("alpha_lo = 0,9\nalpha_hi = 0.91\nalpha_driver = 0.9\n", "unreadable alpha_lo"),
])
def test_bad_alpha_log_fails(text, words):
    with pytest.raises(node_cap.NetlistError, match=words):
        node_cap.read_alphas(text)


def test_compare_cli_fails_on_a_missing_log(tmp_path):
    result = run("compare", "--bootstrap", CASES / "node_cap_bootstrap.spice",
                 "--driver", CASES / "node_cap_driver.spice", "--alpha", tmp_path / "run.log")
    assert result.returncode == 1
