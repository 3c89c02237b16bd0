import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "ktc_channel.sp"
BOLTZMANN = 1.380649e-23
TARGET = "build/reports/ktc_channel.txt"


def run_deck(folder: Path, text: str) -> dict:
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert lib.is_file(), f"{lib} is missing"
    title, body = text.split("\n", 1)
    (folder / "channel.sp").write_text(f"{title}\n.lib \"{lib}\" tt\n.temp 27\n{body}")
    result = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_resistor_in_place_of_a_finger_reads_one(tmp_path):
    finger = "xtrack track gtrack s b sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15"
    text = DECK.read_text()
    assert finger in text
    values = run_deck(tmp_path, text.replace(finger, "Rtrack track s 300"))
    assert values["reference_v2"] == pytest.approx(BOLTZMANN * 300.15 / 1e-12, rel=0.005)
    assert values["track_ratio"] == pytest.approx(1.0, abs=0.005)
    assert 0 < values["dc_ratio"] < 1.5


@pytest.mark.parametrize("case", ["ktc_channel_one_ratio.sp", "ktc_channel_nan.sp"])
def test_report_without_both_ratios_fails(tmp_path, case):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "benches").mkdir()
    shutil.copy(CASES / case, tmp_path / "benches" / "ktc_channel.sp")
    result = subprocess.run(["make", TARGET], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no noise ratios at tt" in result.stderr
    assert not (tmp_path / TARGET).exists()
