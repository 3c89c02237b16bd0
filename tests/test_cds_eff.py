import math
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import cds_eff  # noqa: E402
from runlog import BenchError  # noqa: E402

from resin.schematic import NetlistError  # noqa: E402
from resin.sizing import spice  # noqa: E402

CORNERS = [corner.name for corner in spice.corners()]
LOW_C = 712.1e-15


def level(cds: float, total: float = LOW_C) -> float:
    return 20 * math.log10(cds / total)


def write_run(folder, levels=None, skip=(), text=None):
    levels = levels or {}
    for corner in CORNERS:
        if corner in skip:
            continue
        log = folder / "spec" / "hold" / corner / "post.log"
        log.parent.mkdir(parents=True)
        figure = levels.get(corner, -80.0)
        log.write_text(text or f"feedthrough_db = {figure:.4f}\nfloor_db = -67.0\nphase_deg = 178.3\n")
    return folder


def totals(value=LOW_C):
    return {corner: value for corner in CORNERS}


@pytest.mark.parametrize("cds,holds", [(0.301e-15, False), (0.299e-15, True)])
def test_bound(tmp_path, cds, holds):
    found = cds_eff.read_run(write_run(tmp_path, {"ff_hot": level(cds)}), CORNERS)
    lines, result = cds_eff.report(found, totals())
    assert result is holds
    assert lines[-2] == f"greatest cds_eff_ff = {cds * 1e15:.4f} at ff_hot"


@pytest.mark.parametrize("first,second", [(0.12e-15, 0.25e-15), (0.25e-15, 0.12e-15)])
def test_greatest_in_both_orders(tmp_path, first, second):
    found = cds_eff.read_run(write_run(tmp_path, {"tt": level(first), "ss_hot": level(second)}), CORNERS)
    lines, holds = cds_eff.report(found, totals())
    worst = "tt" if first > second else "ss_hot"
    assert holds
    assert lines[-2] == f"greatest cds_eff_ff = 0.2500 at {worst}"


def test_each_corner_takes_its_own_total(tmp_path):
    found = cds_eff.read_run(write_run(tmp_path, {"tt": level(0.2e-15), "ff_hot": level(0.2e-15)}), CORNERS)
    corner_totals = {**totals(), "tt": 2 * LOW_C}
    lines, holds = cds_eff.report(found, corner_totals)
    assert not holds
    assert lines[-2] == "greatest cds_eff_ff = 0.4000 at tt"


def test_missing_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="no hold figures for ss_lv_cold"):
        cds_eff.read_run(write_run(tmp_path, skip=("ss_lv_cold",)), CORNERS)


@pytest.mark.parametrize("text", ["feedthrough_db = -70.1\n", "feedthrough_db = nan\nphase_deg = 1.0\n",
                                  "feedthrough_db = -7o.1\nphase_deg = 1.0\n",
                                  "feedthrough_db = 3.0\nphase_deg = 1.0\n",
                                  "feedthrough_db = -70.1\nfeedthrough_db = -70.2\nphase_deg = 1.0\n"])
def test_garbled_figure_fails(tmp_path, text):
    with pytest.raises(BenchError):
        cds_eff.read_run(write_run(tmp_path, text=text), CORNERS)


def test_missing_total_fails(tmp_path):
    found = cds_eff.read_run(write_run(tmp_path), CORNERS)
    partial = totals()
    del partial["sf_cold"]
    with pytest.raises(BenchError, match="sf_cold"):
        cds_eff.report(found, partial)


def test_script_fails_without_a_run(tmp_path):
    done = subprocess.run([sys.executable, str(BENCHES / "cds_eff.py"), str(tmp_path / "nothing")],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert done.returncode == 1
    assert "no hold figures" in done.stderr


def test_total_at_tt_matches_the_hand_check(tmp_path):
    mim = "sky130_fd_pr__cap_mim_m3_1"
    units = [f"XC{name}[{k}] xp {name} {mim} W=3.725 L=3.725 m=1" for name, count in (("b1p", 8), ("c1p", 20))
             for k in range(count)]
    netlist = tmp_path / "sampler.spice"
    netlist.write_text("** 28 units on xp, as in the sampler\n.subckt sampler xp xn b1p c1p vss\n"
                       + "\n".join(units) + f"\nXCb1n[0] xn vss {mim} W=3.725 L=3.725 m=1\n.ends\n")
    assert cds_eff.c_total("tt", netlist, tmp_path) == pytest.approx(840.9e-15, abs=0.1e-15)


def test_total_without_units_on_xp_fails(tmp_path):
    netlist = tmp_path / "sampler.spice"
    netlist.write_text(".subckt sampler xp xn vss\nR1 xp vss 1k\n.ends\n")
    with pytest.raises(NetlistError, match="no sky130_fd_pr__cap_mim_m3_1 unit"):
        cds_eff.c_total("tt", netlist, tmp_path)

EXTRACTED = """* sampler, extracted by Magic
.subckt sampler inp inn xp xn vss
Cw0 inp__label0xn1 xp__label18xn2 1.9e-15
Cw1 inp__label0xn2 xp__label18xt3 1.8e-15
Cw2 inn__label1xn1 xp__label18xn2 4.0e-15
Cw3 xn__label27xn1 inn__label1xn3 4.1e-15
Cw4 inp__label0xn4 xn__label27xt2 3.9e-15
Cw5 xp__label18xn2 vss__label6xt1 55e-15
.ends
"""


def test_wiring_sums_subnodes_and_signs():
    figures = dict(cds_eff.wiring(EXTRACTED))
    assert figures["xp_inp_ff"] == "3.700"
    assert figures["wiring_cds_eff_ff"] == "-0.050"
    assert figures["xp_wiring_ff"] == "62.7"


@pytest.mark.parametrize("text", [EXTRACTED.replace("1.8e-15", "1,8e-15"), EXTRACTED.replace("Cw4", "* Cw4")])
def test_wiring_garbled_or_missing_fails(text):
    with pytest.raises(BenchError):
        cds_eff.wiring(text)
