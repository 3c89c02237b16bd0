import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from resin import schematic
from resin import tech as kit

ROOT = Path(__file__).resolve().parents[1]
TECH = kit.load()
FAULTS = ROOT / "tests" / "faults"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUMMING = ("b1p", "c1p", "sump", "b1n", "c1n", "sumn")

# the views each spec fault of the sampler changes
VIEWS = {
    "sum_switch_open.patch": {"xschem/sampler.sch", "resin/blocks/sampler.py"},
    "bootstrap_quarter.patch": {"xschem/bootstrap.sch", "resin/blocks/bootstrap.py"},
    "dac_summing_coupling.patch": {"resin/blocks/sampler.py"},
    "dac_plate_short.patch": {"resin/blocks/sampler.py"},
    "met2_spacing.patch": {"resin/blocks/sampler.py"},
}

# Draws the sampler in a copy and prints what the fault tests read from the generator: the
# gate net of each sum-side switch, the Cboot units of each bootstrap, and how many met3
# shapes of net dacp0 lie within 0.5 um of b1p's met3 and on it.
PROBE = r'''
import json

import klayout.db as db

from resin import tech as kit
from resin.blocks.sampler import sampler

tech = kit.load()
block = sampler(tech)
layout, cell = block.canvas.layout, block.canvas.cell


def region(name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def nm(box):
    return db.Region(db.Box(*(round(v * 1000) for v in (box.x1, box.y1, box.x2, box.y2))))


metal = {name: region(name) for name in ("met3", "met4", "met5")}
# a via3 on a MIM top plate lands on capm, not on the met3 plate under it
cuts = {("met3", "met4"): region("via3") - region("capm"), ("met4", "met5"): region("via4")}

# dacp0 from its port, through the vias, until no more metal joins
layer, box = block.ports["dacp0"]
net = {name: db.Region() for name in metal}
net[layer] = metal[layer].interacting(nm(box))
area = -1
while area != sum(r.area() for r in net.values()):
    area = sum(r.area() for r in net.values())
    for (low, high), cut in cuts.items():
        net[high] = (net[high] + metal[high].interacting(cut.interacting(net[low]))).merged()
        net[low] = (net[low] + metal[low].interacting(cut.interacting(net[high]))).merged()

b1p = metal["met3"].interacting(nm(block.ports["b1p"][1]))
gates = {part.name: part.g for name in ("bank_b1c1", "bank_dac")
         for part in block.placed[name].drawn.plan.row if hasattr(part, "g")}
print(json.dumps({
    "gates": gates,
    "cboot": [block.placed[name].drawn.plan.cboot_units for name in ("boot_p", "boot_n")],
    "dacp0_near_b1p": net["met3"].interacting(b1p.sized(500)).count(),
    "dacp0_on_b1p": net["met3"].interacting(b1p).count(),
}))
'''


def clone(tmp_path: Path, patch: str | None) -> Path:
    folder = tmp_path / "clone"
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    for name in ("xschem", "resin"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-d", str(folder), "-i", str(FAULTS / patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
        assert "fuzz" not in applied.stdout, applied.stdout
    return folder


def netlist(folder: Path) -> dict:
    home = folder / "home"
    home.mkdir()
    result = subprocess.run(["make", "-s", "build/spice/sampler.spice"], cwd=folder,
                            env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return schematic.parse((folder / "build" / "spice" / "sampler.spice").read_text())


def drawing(folder: Path) -> dict:
    result = subprocess.run(["python3", "-c", PROBE], cwd=folder, env=dict(os.environ, PYTHONPATH=str(folder)),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return json.loads(result.stdout.splitlines()[-1])


def block_gds(folder: Path) -> db.Layout:
    result = subprocess.run(["make", "-s", "build/gds/sampler.gds"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / "sampler.gds"))
    return layout


def flat(layout: db.Layout, name: str, purpose: str = "drawing") -> db.Region:
    index = layout.find_layer(*TECH.layer(name, purpose))
    assert index is not None, f"the sampler GDS has no {name}.{purpose}"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def changed_layers(clean: db.Layout, faulty: db.Layout) -> set:
    changed = set()
    for (name, purpose), number in TECH.layers.items():
        held = [layout.find_layer(*number) is not None for layout in (clean, faulty)]
        if purpose != "drawing" or not any(held):
            continue
        if not all(held) or not (flat(clean, name) ^ flat(faulty, name)).is_empty():
            changed.add(name)
    return changed


def at(x: float, y: float) -> db.Region:
    return db.Region(db.Box(round(x * 1000) - 1, round(y * 1000) - 1, round(x * 1000) + 1, round(y * 1000) + 1))


def drive_met4(layout: db.Layout, net: str) -> db.Region:
    """The met4 joined through via4 to the met5 that carries net's port label."""
    label = next(shape.text for shape in layout.top_cell().shapes(layout.find_layer(*TECH.layer("met5", "label"))).each()
                 if shape.is_text() and shape.text.string == net)
    met4, met5, via4 = flat(layout, "met4"), flat(layout, "met5"), flat(layout, "via4")
    line = met5.interacting(at(label.x / 1000, label.y / 1000))
    assert line.count() == 1, f"no single met5 line under the {net} label"
    return met4.interacting(via4.interacting(line))


def sum_gates(subckts: dict) -> dict:
    gates = {}
    for instance in subckts["sampler"].instances:
        if instance.name.lower().startswith("xmsum_"):
            gates.setdefault(instance.nets[0], set()).add(instance.nets[1])
    return gates


def drawn_gates(drawn: dict) -> dict:
    return {name.removeprefix("Msum_"): gate for name, gate in drawn["gates"].items()}


def boot_units(subckts: dict) -> int:
    return sum(1 for i in subckts["bootstrap"].instances if i.target == MIM)


def generator_units(folder: Path) -> int:
    text = (folder / "resin" / "blocks" / "bootstrap.py").read_text()
    found = re.findall(r"^CBOOT_UNITS = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, "no single CBOOT_UNITS in the bootstrap generator"
    return int(found[0])


@pytest.fixture(scope="module")
def clean_folder(tmp_path_factory):
    return clone(tmp_path_factory.mktemp("clean"), None)


@pytest.fixture(scope="module")
def clean(clean_folder):
    return netlist(clean_folder)


@pytest.fixture(scope="module")
def clean_drawn(clean_folder):
    return drawing(clean_folder)


@pytest.fixture(scope="module")
def clean_gds(clean_folder):
    return block_gds(clean_folder)


@pytest.mark.parametrize("patch", sorted(VIEWS))
def test_patch_is_a_test_bug_on_its_views(patch):
    text = (FAULTS / patch).read_text()
    assert text.splitlines()[0].startswith("deliberate test bug: "), patch
    assert set(re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE)) == VIEWS[patch]
    dry = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "--batch", "-d", str(ROOT), "-i", str(FAULTS / patch)],
                         capture_output=True, text=True)
    assert dry.returncode == 0, dry.stdout + dry.stderr
    assert "fuzz" not in dry.stdout, dry.stdout


def test_clean_sum_switches_and_bootstrap(clean, clean_folder, clean_drawn):
    assert sum_gates(clean) == {plate: {"sum_gate"} for plate in SUMMING}
    assert drawn_gates(clean_drawn) == {plate: "sum_gate" for plate in SUMMING}
    assert boot_units(clean) == 21
    assert generator_units(clean_folder) == 21
    assert clean_drawn["cboot"] == [21, 21]
    assert clean_drawn["dacp0_near_b1p"] == 0


def test_sum_switch_open_holds_b1_and_c1_switches_off(tmp_path, clean, clean_drawn):
    folder = clone(tmp_path, "sum_switch_open.patch")
    faulty, drawn = netlist(folder), drawing(folder)
    opened = {"b1p": "vss", "c1p": "vss", "b1n": "vss", "c1n": "vss", "sump": "sum_gate", "sumn": "sum_gate"}
    assert sum_gates(faulty) == {plate: {gate} for plate, gate in opened.items()}
    assert drawn_gates(drawn) == opened
    assert boot_units(faulty) == boot_units(clean)
    assert drawn["cboot"] == clean_drawn["cboot"]
    assert drawn["dacp0_near_b1p"] == 0


def test_bootstrap_quarter_keeps_a_quarter_of_cb(tmp_path, clean, clean_drawn):
    folder = clone(tmp_path, "bootstrap_quarter.patch")
    faulty, drawn = netlist(folder), drawing(folder)
    assert boot_units(faulty) == boot_units(clean) // 4 == 5
    assert generator_units(folder) == 5
    assert drawn["cboot"] == [5, 5]
    driver = sum(1 for i in faulty["sum_driver"].instances if i.target == MIM)
    assert driver == sum(1 for i in clean["sum_driver"].instances if i.target == MIM)
    assert sum_gates(faulty) == sum_gates(clean)
    assert drawn["gates"] == clean_drawn["gates"]


def test_dac_summing_coupling_draws_dacp0_beside_b1p(tmp_path, clean, clean_drawn):
    folder = clone(tmp_path, "dac_summing_coupling.patch")
    faulty, drawn = netlist(folder), drawing(folder)
    assert faulty == clean
    assert drawn["dacp0_near_b1p"] >= 1
    assert drawn["dacp0_on_b1p"] == 0
    assert drawn["gates"] == clean_drawn["gates"]
    assert drawn["cboot"] == clean_drawn["cboot"]


def test_dac_plate_short_lands_dacp3_top_plate_on_its_met3(tmp_path, clean_gds):
    faulty = block_gds(clone(tmp_path, "dac_plate_short.patch"))
    assert changed_layers(clean_gds, faulty) == {"met4", "via3"}

    # the dacp3 unit, found from its drive line, is the one at (-73.055, -0.63)
    capm, met3 = flat(clean_gds, "capm"), flat(clean_gds, "met3")
    contacts = flat(clean_gds, "via3") & capm
    unit = capm.interacting(contacts.interacting(drive_met4(clean_gds, "dacp3")))
    assert unit.count() == 1
    centre = unit.bbox().center()
    assert abs(centre.x / 1000 + 73.055) < 0.01 and abs(centre.y / 1000 + 0.63) < 0.01
    assert drive_met4(clean_gds, "dacp3").interacting(flat(clean_gds, "via3") - capm).is_empty()

    # two new via3 cuts off the capm, on that unit's met3 plate, under the dacp3 met4
    landed = (flat(faulty, "via3") - capm) - (flat(clean_gds, "via3") - capm)
    assert landed.count() == 2
    plate = met3.interacting(landed)
    assert plate.count() == 1
    assert (capm.interacting(plate) ^ unit).is_empty()
    assert (landed - plate).is_empty()
    strap = drive_met4(faulty, "dacp3")
    assert (landed - strap).is_empty()
    assert not strap.interacting(contacts & unit).is_empty()


def test_met2_spacing_cuts_the_vdd_landing_beside_vss(tmp_path, clean_gds):
    faulty = block_gds(clone(tmp_path, "met2_spacing.patch"))
    assert changed_layers(clean_gds, faulty) == {"met2"}
    rule = round(TECH.m2_space * 1000)
    added = flat(faulty, "met2") - flat(clean_gds, "met2")
    assert added.count() == 1
    assert added.bbox() == db.Box(194205, -8125, 194500, -7755)

    # the vdd landing and the vss landing beside it stay apart, 0.43 um clean and 0.135 um here
    gaps = []
    for layout in (clean_gds, faulty):
        met2 = flat(layout, "met2")
        vdd, vss = met2.interacting(at(194.02, -7.94)), met2.interacting(at(194.82, -7.94))
        assert vdd.count() == 1 and vss.count() == 1
        assert (vdd & vss).is_empty()
        gaps.append(min(pair.distance() for pair in vdd.separation_check(vss, 1000).each()))
    assert gaps == [430, 135]

    # the clean block keeps m2.2 everywhere, and the fault breaks it at that spot alone
    assert flat(clean_gds, "met2").space_check(rule).is_empty()
    pairs = list(flat(faulty, "met2").space_check(rule).each())
    assert pairs and all(pair.distance() == 135 for pair in pairs)
    assert all(pair.bbox().inside(db.Box(194490, -8130, 194640, -7750)) for pair in pairs)
