import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from resin import schematic
from resin.schematic import NetlistError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import hold_check  # noqa: E402
from runlog import BenchError  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

SMALL = f"""** a two-finger stand-in for the sampler
.subckt sampler inp inn xp xn b1p b1n vss
XMdummy_p[1] xp vss inn vss {NFET} L=0.15 W=2 nf=1 m=1
XMdummy_p[0] xp vss inn vss {NFET} L=0.15 W=2 nf=1 m=1
XMdummy_n[1] xn vss inp vss {NFET} L=0.15 W=2 nf=1 m=1
XMdummy_n[0] xn vss inp vss {NFET} L=0.15 W=2 nf=1 m=1
XCb1p[1] xp b1p {MIM} W=3.725 L=3.725 m=1
XCb1p[0] xp b1p {MIM} W=3.725 L=3.725 m=1
XCb1n[0] xn b1n {MIM} W=3.725 L=3.725 m=1
.ends
"""


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold") / "clone"
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    for name in ("xschem", "resin"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    home = folder.parent / "home"
    home.mkdir()
    result = subprocess.run(["make", "-s", "build/spice/sampler.spice"], cwd=folder,
                            env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "build" / "spice" / "sampler.spice"


def test_dummy_drains_leave_the_plates():
    moved = schematic.parse(hold_check.undummied(SMALL))["sampler"]
    drains = {i.name: i.nets[0] for i in moved.instances if i.name.lower().startswith("xmdummy")}
    assert drains == {"XMdummy_p[1]": "dummy_drain_p", "XMdummy_p[0]": "dummy_drain_p",
                      "XMdummy_n[1]": "dummy_drain_n", "XMdummy_n[0]": "dummy_drain_n"}
    assert [i.nets for i in moved.instances if i.target == MIM] == [["xp", "b1p"], ["xp", "b1p"], ["xn", "b1n"]]


@pytest.mark.parametrize("text,words", [
    (SMALL.replace("XMdummy_n[0] xn", "XMdummy_n[0] xp"), "does not have its drain on xn"),
    ("\n".join(line for line in SMALL.splitlines() if "dummy_n[0]" not in line), "same number on each side"),
    ("\n".join(line for line in SMALL.splitlines() if "dummy" not in line), "at least one"),
])
def test_netlist_without_the_expected_dummies_fails(text, words):
    with pytest.raises(NetlistError, match=words):
        hold_check.undummied(text)


def test_units_on_the_plate_and_garbled_sizes():
    subckts = schematic.parse(SMALL)
    assert hold_check.plate_units(subckts) == [(3.725, 3.725), (3.725, 3.725)]
    with pytest.raises(NetlistError, match="no readable W"):
        hold_check.plate_units(schematic.parse(SMALL.replace("W=3.725 L=3.725 m=1\nXCb1p[0]", "W=3.7z5 L=3.725\nXCb1p[0]")))
    with pytest.raises(NetlistError, match="no sky130_fd_pr__cap_mim_m3_1 unit"):
        hold_check.plate_units(subckts, "b1p_missing")
    with pytest.raises(NetlistError, match="no subcircuit bootstrap"):
        hold_check.switch_fingers(subckts)


def test_constant_coupling_is_its_own_fundamental():
    assert hold_check.effective_coupling([4e-18] * 50) == pytest.approx(4e-18, rel=1e-3)


@pytest.mark.parametrize("below,above", [(9e-18, -6e-18), (-6e-18, 9e-18)])
def test_coupling_that_swaps_sign_gives_the_mean_of_both_sides(below, above):
    # charge C_below v for v < 0 and C_above v for v > 0 has a fundamental of (C_below + C_above) / 2
    couplings = [below] * 25 + [above] * 25
    assert hold_check.effective_coupling(couplings) == pytest.approx((below + above) / 2, rel=1e-3)


@pytest.mark.parametrize("hand,bench,expected", [
    (-100.0, -102.99, True), (-100.0, -103.01, False),
    (-100.0, -97.01, True), (-100.0, -96.99, False),
])
def test_three_db_either_way(hand, bench, expected):
    assert hold_check.agrees(hand, bench, -2e-18, 170.0) is expected
    assert hold_check.agrees(bench, hand, -2e-18, 170.0) is expected


@pytest.mark.parametrize("cds,phase,expected", [(2e-18, 10.0, True), (2e-18, 170.0, False),
                                                 (-2e-18, 170.0, True), (-2e-18, -10.0, False)])
def test_sign_of_the_coupling_must_match_the_phase(cds, phase, expected):
    assert hold_check.agrees(-100.0, -100.0, cds, phase) is expected


def test_missing_netlist_fails(tmp_path, capsys):
    assert hold_check.main(["--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
    with pytest.raises(BenchError, match="cannot read"):
        hold_check.check("tt", tmp_path, tmp_path / "none.spice")


def test_hand_check_at_tt(netlist, tmp_path):
    figures = {name: float(value) for name, value in hold_check.check("tt", tmp_path, netlist)}
    assert figures["units_on_xp"] == 28
    assert abs(figures["hand_difference_db"]) <= 3.0
    assert figures["agrees"] == 1
    # the part of the reading in phase with the input is the capacitive path the hand figure counts
    assert figures["undummied_in_phase_db"] == pytest.approx(figures["hand_db"], abs=0.5)
    assert figures["schematic_db"] < figures["undummied_db"]
    assert figures["schematic_floor_db"] < figures["schematic_db"] - 60
