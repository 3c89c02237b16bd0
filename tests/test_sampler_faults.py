import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from resin import schematic

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def patched_netlist(tmp_path: Path, patch: str | None) -> dict:
    folder = tmp_path / "clone"
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    for name in ("xschem", "resin"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(FAULTS / patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    home = tmp_path / "home"
    home.mkdir()
    result = subprocess.run(["make", "-s", "build/spice/sampler.spice"], cwd=folder,
                            env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return schematic.parse((folder / "build" / "spice" / "sampler.spice").read_text())


def sum_gates(subckts: dict) -> dict:
    gates = {}
    for instance in subckts["sampler"].instances:
        if instance.name.lower().startswith("xmsum_"):
            gates.setdefault(instance.nets[0], set()).add(instance.nets[1])
    return gates


def boot_units(subckts: dict) -> int:
    return sum(1 for i in subckts["bootstrap"].instances if i.target == MIM)


def generator_units(tmp_path: Path) -> int:
    text = (tmp_path / "clone" / "resin" / "blocks" / "bootstrap.py").read_text()
    found = re.findall(r"^CBOOT_UNITS = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, "no single CBOOT_UNITS in the bootstrap generator"
    return int(found[0])


@pytest.fixture(scope="module")
def clean_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("clean")


@pytest.fixture(scope="module")
def clean(clean_folder):
    return patched_netlist(clean_folder, None)


def test_clean_sum_switches_and_bootstrap(clean, clean_folder):
    assert sum_gates(clean) == {plate: {"sum_gate"} for plate in ("b1p", "c1p", "sump", "b1n", "c1n", "sumn")}
    assert boot_units(clean) == 21
    assert generator_units(clean_folder) == 21


def test_sum_switch_open_holds_b1_and_c1_switches_off(tmp_path, clean):
    faulty = patched_netlist(tmp_path, "sum_switch_open.patch")
    gates = sum_gates(faulty)
    assert gates == {"b1p": {"vss"}, "c1p": {"vss"}, "b1n": {"vss"}, "c1n": {"vss"},
                     "sump": {"sum_gate"}, "sumn": {"sum_gate"}}
    assert boot_units(faulty) == boot_units(clean)


def test_bootstrap_quarter_keeps_a_quarter_of_cb(tmp_path, clean):
    faulty = patched_netlist(tmp_path, "bootstrap_quarter.patch")
    assert boot_units(faulty) == boot_units(clean) // 4 == 5
    assert generator_units(tmp_path) == 5
    driver = sum(1 for i in faulty["sum_driver"].instances if i.target == MIM)
    assert driver == sum(1 for i in clean["sum_driver"].instances if i.target == MIM)
    assert sum_gates(faulty) == sum_gates(clean)
