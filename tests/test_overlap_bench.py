import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import overlap_hand  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
VDD = 1.2


def sampler_netlist(folder: Path) -> Path:
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    for name in ("xschem", "resin"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    home = folder / "home"
    home.mkdir()
    made = subprocess.run(["make", "-s", "build/spice/sampler.spice"], cwd=folder,
                          env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=120)
    assert made.returncode == 0, made.stdout + made.stderr
    return folder / "build" / "spice" / "sampler.spice"


def run_overlap(folder: Path, netlist: Path) -> dict:
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = KIT / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"{library} is missing"
    lines = (ROOT / "benches" / "overlap.sp").read_text().splitlines()
    deck = [lines[0], f'.lib "{library}" tt', f'.include "{netlist}"'] + lines[1:]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error", output, re.I | re.M), output[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("overlap")
    return folder, run_overlap(folder, sampler_netlist(folder / "project"))


@pytest.mark.parametrize("level,vin", [("hi", VDD / 2 + 0.25), ("lo", VDD / 2 - 0.25)])
def test_overlap_and_draw_against_hand_estimates(bench, level, vin):
    folder, values = bench
    current = overlap_hand.series_current_ua(f'.lib "{KIT / "combined" / "sky130.lib.spice"}" tt', vin,
                                             values[f"gate_v_{level}"] - vin, VDD, folder)
    overlap = overlap_hand.overlap_estimate_fc(current, values[f"overlap_ps_{level}"])
    assert 0.5 < values[f"overlap_fc_{level}"] / overlap < 2
    draw = overlap_hand.draw_estimate_fc(values[f"gate_v_{level}"], vin, overlap)
    assert 0.5 < values[f"draw_fc_{level}"] / draw < 2
