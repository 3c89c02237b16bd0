import os
import re
import shutil
import subprocess
from pathlib import Path

import post_scripts
import pytest

from resin.sizing import ktc, spice

ROOT = Path(__file__).parents[1]
DECK = ROOT / "benches" / "ktc.sp"
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT = re.compile(rf"^XC(b1p|c1p)\[\d+\]\s+xp\s+(b1p|c1p)\s+{MIM}\s+W=(\S+)\s+L=(\S+)", re.IGNORECASE | re.MULTILINE)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ktc")
    for name in ("xschem", "resin"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", folder)
    (folder / "home").mkdir()
    done = subprocess.run(["make", "-s", "build/spice/sampler.spice"], cwd=folder,
                          env=dict(os.environ, HOME=str(folder / "home")), capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "build" / "spice" / "sampler.spice"


def array_units(text: str) -> dict:
    """Unit count and unit size of the p-side b1 and c1 arrays."""
    units = {}
    for group, plate, w, l in UNIT.findall(text):
        assert group.lower() == plate.lower()
        units.setdefault(plate.lower(), []).append((float(w), float(l)))
    return units


def unit_capacitance(corner, w: float, l: float, folder: Path) -> float:
    deck = (f"* one MIM unit\n{spice.header(corner)}"
            f"Vtest top 0 dc 0 ac 1\nXunit top 0 {MIM} W={w:g} L={l:g}\n"
            ".control\nac lin 1 1e6 1e6\nlet c = -imag(i(vtest)) / (2 * pi * 1e6)\necho unit_cap = $&c\n"
            ".endc\n.end\n")
    return spice.simulate(deck, ["unit_cap"], folder)["unit_cap"]


def bench_snr(corner, netlist: Path, folder: Path) -> float:
    title, body = DECK.read_text().split("\n", 1)
    deck = f"{title}\n{spice.header(corner)}.include \"{netlist}\"\n{body}"
    spice.simulate(deck, ["b1_wide_noise_v2", "c1_wide_noise_v2"], folder)
    result = post_scripts.run_post("ktc_post.py", folder, None)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return float(values["snr_db"])


def test_bench_agrees_with_eq_4_at_tt(netlist, tmp_path):
    corner = spice.corner("tt")
    units = array_units(netlist.read_text())
    assert {plate: len(sizes) for plate, sizes in units.items()} == {"b1p": 8, "c1p": 20}
    sizes = set(units["b1p"]) | set(units["c1p"])
    assert len(sizes) == 1
    unit = unit_capacitance(corner, *sizes.pop(), tmp_path / "unit")
    assert unit == pytest.approx(30e-15, rel=0.05)

    count = len(units["b1p"]) + len(units["c1p"])
    expected = ktc.snr_db(ktc.SPEC_AMPLITUDE, ca=count * unit, b1=len(units["b1p"]) / count,
                          c1=len(units["c1p"]) / count, temperature=corner.temp + ktc.ZERO_CELSIUS)
    assert expected == pytest.approx(73.16, abs=0.02)
    assert bench_snr(corner, netlist, tmp_path / "bench") == pytest.approx(expected, abs=1.0)
