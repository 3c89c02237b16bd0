import os
import re
import shutil
import subprocess
import tomllib
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from resin import tech as kit

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
REPORT = "build/reports/checks_sampler.txt"

RING_LINE = re.compile(r"^  ring (\d+) (\S+) box (\S+) (\S+) (\S+) (\S+) um, least width \S+ um, (PASS|FAIL)$",
                       re.MULTILINE)
ARRAY_LINE = re.compile(r"^  MIM array of (\d+) units, centre", re.MULTILINE)
GROUP_LINE = re.compile(r"^  group (\S+), (\d+) units, centroid error ([0-9.]+) um(.*)$", re.MULTILINE)

# the ring cells that ptap_ring and isolate place, named after the cell that draws them
RING_CELL = re.compile(r"_(vss|pwell|nring)$")


def sampler_faults() -> dict:
    config = tomllib.loads((ROOT / "signoff" / "sampler.toml").read_text())
    return {fault["name"]: fault for fault in config["fault"] if "command" in fault}


def clone(tmp_path: Path, patch: str | None) -> Path:
    folder = tmp_path / "clone"
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "resin", folder / "resin", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-d", str(folder), "-i", str(ROOT / patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
        assert "fuzz" not in applied.stdout, applied.stdout
    return folder


def run(folder: Path, command: str) -> subprocess.CompletedProcess:
    return subprocess.run(command, shell=True, cwd=folder, env=dict(os.environ, PYTHONPATH=str(folder)),
                          capture_output=True, text=True, timeout=300)


def built(folder: Path, fault: dict) -> subprocess.CompletedProcess:
    build = run(folder, fault["build"])
    assert build.returncode == 0, build.stdout + build.stderr
    return run(folder, fault["command"])


def makefile_count(name: str) -> int:
    found = re.search(rf"^{name} := sampler=(\d+)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert found, f"{name} has no count for sampler in the Makefile"
    return int(found.group(1))


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = clone(tmp_path_factory.mktemp("clean"), None)
    checked = built(folder, sampler_faults()["ring_segment"])
    return folder, checked


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """Each fault's copy, built and checked once for all the tests that read it."""
    done = {}

    def checked(name):
        if name not in done:
            fault = sampler_faults()[name]
            folder = clone(tmp_path_factory.mktemp(name), fault["patch"])
            done[name] = built(folder, fault)
        return done[name]
    return checked


def test_both_faults_are_entries_of_the_sampler():
    faults = sampler_faults()
    assert set(faults) == {"ring_segment", "centroid_swap"}
    for fault in faults.values():
        assert fault["command"] == f"make {REPORT}"
        assert "deliberate test bug" in (ROOT / fault["patch"]).read_text().splitlines()[0]


def test_clean_sampler_passes(clean):
    _, checked = clean
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert "sampler PASS" in checked.stdout
    for fault in sampler_faults().values():
        assert fault["says"] not in checked.stdout


def test_clean_sampler_rings_and_arrays(clean):
    _, checked = clean
    rings = RING_LINE.findall(checked.stdout)
    assert len(rings) == makefile_count("BLOCK_RING_CELLS") == 12
    assert all(verdict == "PASS" for *_, verdict in rings)
    assert sorted(kind for _, kind, *_ in rings) == ["n-tap"] * 2 + ["p-tap"] * 10

    arrays = [int(units) for units in ARRAY_LINE.findall(checked.stdout)]
    assert sorted(arrays) == [21, 21, 40, 56, 96]
    assert len(arrays) == makefile_count("BLOCK_MIM_CELLS")
    groups = {name: (int(units), rest) for name, units, _, rest in GROUP_LINE.findall(checked.stdout)}
    judged = {name: units for name, (units, rest) in groups.items() if rest.endswith("PASS")}
    banks = {name: units for name, (units, rest) in groups.items() if "not judged" in rest}
    assert judged == {"b1p": 8, "b1n": 8, "c1p": 20, "c1n": 20, "vss": 40, "sump": 8, "sumn": 8}
    assert banks == {"xboot_p_bottom": 21, "xboot_n_bottom": 21, "xdriver_bottom": 56}
    # vss holds a group in each of the two arrays
    assert re.search(r"^  group vss, 24 units, centroid error 0.0000 um against 0.01 um, PASS$",
                     checked.stdout, re.MULTILINE)


def test_rings_found_are_the_ring_cells_placed(clean):
    """Every ring cell placed in the block, counted from the hierarchy, is one ring the check found."""
    folder, checked = clean
    tech = kit.load("sky130A")
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / "sampler.gds"))
    top = layout.top_cells()[0]
    tap = layout.layer(*tech.layer("tap"))

    placed = []
    walk = top.begin_instances_rec()
    while not walk.at_end():
        cell = layout.cell(walk.inst_cell().cell_index())
        if RING_CELL.search(cell.name):
            box = cell.bbox_per_layer(tap).transformed(walk.trans() * walk.inst_trans())
            placed.append((cell.name, tuple(round(v * layout.dbu, 3) for v in
                                            (box.left, box.bottom, box.right, box.top))))
        walk.next()
    assert len(placed) == 12, placed
    found = sorted(tuple(float(v) for v in ring[2:6]) for ring in RING_LINE.findall(checked.stdout))
    assert sorted(box for _, box in placed) == found


def test_arrays_found_are_the_capacitor_cells_placed(clean):
    """The units of each placed cell that draws capm units directly are one array of the check."""
    folder, checked = clean
    tech = kit.load("sky130A")
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / "sampler.gds"))
    top = layout.top_cells()[0]
    capm = layout.layer(*tech.layer("capm"))

    units = defaultdict(int)
    walk = top.begin_shapes_rec(capm)
    while not walk.at_end():
        # the unit cell's parent instance is the array that placed it
        units[tuple(str(element.inst()) for element in walk.path()[:-1])] += 1
        walk.next()
    assert sorted(units.values()) == sorted(int(u) for u in ARRAY_LINE.findall(checked.stdout))


@pytest.mark.parametrize("name", ["ring_segment", "centroid_swap"])
def test_patched_sampler_fails(patched, name):
    fault = sampler_faults()[name]
    checked = patched(name)
    assert checked.returncode != 0, checked.stdout
    assert fault["says"] in checked.stdout
    assert "sampler FAIL" in checked.stdout


def test_ring_segment_opens_the_clock_ring_alone(patched):
    checked = patched("ring_segment")
    rings = RING_LINE.findall(checked.stdout)
    assert len(rings) == 12
    failed = [ring for ring in rings if ring[-1] == "FAIL"]
    # the clock inverters' ring, east of sum_driver at the south edge
    assert [tuple(float(v) for v in ring[2:6]) for ring in failed] == [(100.89, -47.915, 136.59, -39.315)]
    assert checked.stdout.count("not one closed loop (0 holes)") == 1


def test_centroid_swap_moves_b1p_and_c1p_by_one_pitch(patched):
    checked = patched("centroid_swap")
    groups = {name: float(error) for name, _, error, rest in GROUP_LINE.findall(checked.stdout) if rest.endswith("FAIL")}
    # two neighbours 5.225 um apart change places, so b1p moves by 5.225 / 8 and c1p by 5.225 / 20
    assert groups == pytest.approx({"b1p": 5.225 / 8, "c1p": 5.225 / 20}, abs=1e-4)
