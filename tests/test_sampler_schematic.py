import importlib
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from resin import schematic
from resin.schematic import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

PORTS = ("inp inn xp xn b1p b1n c1p c1n " + " ".join(f"dacp{k}" for k in range(8)) + " "
         + " ".join(f"dacn{k}" for k in range(8)) + " sump sumn vcm phi1 phi1e vdd vss").split()

# subcircuit, device, model, W, L, fingers
SIZES = [
    ("bootstrap", "Mswitch", NFET, 2, 0.15, 6),
    ("bootstrap", "Minput", NFET, 2, 0.15, 1),
    ("bootstrap", "Mbulk_tie", NFET, 1, 0.15, 1),
    ("bootstrap", "Mbulk_hold", NFET, 1, 0.15, 1),
    ("bootstrap", "Mcascode", NFET, 1, 0.15, 1),
    ("bootstrap", "Mpull_down", NFET, 1, 0.15, 1),
    ("bootstrap", "Mbottom", NFET, 2, 0.15, 1),
    ("bootstrap", "Mlink_down", NFET, 1, 0.15, 1),
    ("bootstrap", "Mcharge", PFET, 1, 0.35, 1),
    ("bootstrap", "Mlink", PFET, 2, 0.35, 1),
    ("bootstrap", "Mlink_reset", PFET, 0.42, 0.35, 1),
    ("bootstrap", "Msense", NFET, 0.42, 0.15, 1),
    ("bootstrap", "Mdrive_track_n", NFET, 0.42, 0.15, 1),
    ("bootstrap", "Mdrive_sense_n", NFET, 0.42, 0.15, 1),
    ("bootstrap", "Mdrive_track_p", PFET, 1, 0.35, 1),
    ("bootstrap", "Mdrive_sense_p", PFET, 1, 0.35, 1),
    ("sum_driver", "Minput", NFET, 2, 0.15, 4),
    ("sum_driver", "Mcascode", NFET, 2, 0.15, 2),
    ("sum_driver", "Mpull_down", NFET, 2, 0.15, 2),
    ("sum_driver", "Mbottom", NFET, 2, 0.15, 2),
    ("sum_driver", "Mlink_down", NFET, 1, 0.15, 1),
    ("sum_driver", "Mcharge", PFET, 2, 0.35, 1),
    ("sum_driver", "Mlink", PFET, 2, 0.35, 2),
    ("sum_driver", "Mlink_reset", PFET, 0.42, 0.35, 1),
    ("sampler", "Mdummy_p", NFET, 2, 0.15, 6),
    ("sampler", "Mdummy_n", NFET, 2, 0.15, 6),
] + [("sampler", f"Msum_{plate}", NFET, 2, 0.15, 5) for plate in ("b1p", "c1p", "sump", "b1n", "c1n", "sumn")] \
  + [("sampler", f"Minv{k}_{side}", model, w, l, 1) for k in range(1, 5)
     for side, model, w, l in (("n", NFET, 2, 0.15), ("p", PFET, 4, 0.35))]


def netlist_from(folder: Path, home: Path) -> subprocess.CompletedProcess:
    environment = dict(os.environ, HOME=str(home))
    return subprocess.run(["make", "-s", "build/spice/sampler.spice"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


def clean_copy(tmp_path: Path) -> Path:
    folder = tmp_path / "clone"
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    for name in ("xschem", "resin"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("schematic")
    folder = clean_copy(tmp_path)
    home = tmp_path / "home"
    home.mkdir()
    result = netlist_from(folder, home)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "build" / "spice" / "sampler.spice"


@pytest.fixture(scope="module")
def subckts(built):
    return schematic.parse(built.read_text())


def by_name(subckt, base):
    pattern = re.compile(rf"^X{re.escape(base)}(\[\d+\])?$", re.IGNORECASE)
    return [i for i in subckt.instances if pattern.match(i.name)]


def test_make_netlists_from_a_clean_copy(built):
    assert built.is_file()
    assert schematic.check(built) == []


def test_ports_in_the_fixed_order(subckts):
    assert len(PORTS) == 31
    assert subckts["sampler"].ports == PORTS


def test_no_ideal_element(subckts):
    for subckt in subckts.values():
        assert subckt.elements == [], subckt.name
        for instance in subckt.instances:
            assert instance.target.lower() in subckts or instance.target.startswith("sky130_fd_pr__"), instance.name


def test_array_units(subckts):
    sampler = subckts["sampler"]
    plates = Counter((i.nets[0], i.nets[1]) for i in sampler.instances if i.target == MIM)
    assert plates[("xp", "b1p")] == 8
    assert plates[("xp", "c1p")] == 20
    assert plates[("xn", "b1n")] == 8
    assert plates[("xn", "c1n")] == 20
    for k in range(8):
        assert plates[(f"dacp{k}", "sump")] == 1
        assert plates[(f"dacn{k}", "sumn")] == 1
    assert sum(plates.values()) == 72
    for instance in sampler.instances:
        if instance.target == MIM:
            side = "3.385" if instance.nets[0].startswith("dac") else "3.725"
            assert instance.parameters["w"] == side and instance.parameters["l"] == side, instance.name


@pytest.mark.parametrize("name, units", [("bootstrap", 21), ("sum_driver", 56)])
def test_bootstrap_capacitor_units(subckts, name, units):
    caps = [i for i in subckts[name].instances if i.target == MIM]
    assert len(caps) == units
    assert importlib.import_module(f"resin.blocks.{name}").CBOOT_UNITS == units
    assert {(i.nets[0], i.nets[1]) for i in caps} == {("top", "bottom")}
    assert {(i.parameters["w"], i.parameters["l"]) for i in caps} == {("3.725", "3.725")}


@pytest.mark.parametrize("owner, device, model, w, l, fingers", SIZES)
def test_device_sizes(subckts, owner, device, model, w, l, fingers):
    found = by_name(subckts[owner], device)
    assert len(found) == fingers
    for instance in found:
        assert instance.target == model
        assert float(instance.parameters["w"]) == w
        assert float(instance.parameters["l"]) == l
        assert instance.parameters["nf"] == "1"


def test_every_transistor_is_in_the_table(subckts):
    listed = Counter()
    for owner, device, _, _, _, fingers in SIZES:
        listed[(owner, device.lower())] += fingers
    drawn = Counter()
    for subckt in subckts.values():
        for instance in subckt.instances:
            if instance.target in (NFET, PFET):
                drawn[(subckt.name, re.sub(r"\[\d+\]$", "", instance.name[1:]).lower())] += 1
    assert drawn == listed


def test_pfets_at_least_035(subckts):
    for subckt in subckts.values():
        for instance in subckt.instances:
            if instance.target == PFET:
                assert float(instance.parameters["l"]) >= 0.35, instance.name


def test_main_switch_bulk_is_switched(subckts):
    boot = subckts["bootstrap"]
    for finger in by_name(boot, "Mswitch"):
        assert finger.nets == ["out", "gate", "in", "bulk"]
    assert by_name(boot, "Mbulk_tie")[0].nets == ["bulk", "gate", "in", "bulk"]
    assert by_name(boot, "Mbulk_hold")[0].nets == ["bulk", "bottom_drive", "vss", "vss"]
    assert boot.ports == ["in", "out", "bulk", "track", "hold", "vdd", "vss"]


def test_bottom_plate_waits_for_the_gate(subckts):
    boot = subckts["bootstrap"]
    assert by_name(boot, "Minput")[0].nets == ["in", "gate", "bottom", "vss"]
    assert by_name(boot, "Mbottom")[0].nets == ["bottom", "bottom_drive", "vss", "vss"]
    assert by_name(boot, "Mpull_down")[0].nets == ["cascode", "hold", "vss", "vss"]
    assert by_name(boot, "Msense")[0].nets == ["gate", "vdd", "sense", "vss"]
    assert by_name(boot, "Mdrive_track_p")[0].nets == ["drive_stack", "track", "vdd", "vdd"]
    assert by_name(boot, "Mdrive_sense_p")[0].nets == ["bottom_drive", "sense", "drive_stack", "vdd"]
    assert by_name(boot, "Mdrive_track_n")[0].nets == ["bottom_drive", "track", "vss", "vss"]
    assert by_name(boot, "Mdrive_sense_n")[0].nets == ["bottom_drive", "sense", "vss", "vss"]


def test_sampler_wiring(subckts):
    sampler = subckts["sampler"]
    blocks = {i.name.lower(): (i.target, i.nets) for i in sampler.instances if i.target.lower() in subckts}
    assert blocks["xboot_p"] == ("bootstrap", ["inp", "xp", "well_p", "phi1_d", "phi1_b", "vdd", "vss"])
    assert blocks["xboot_n"] == ("bootstrap", ["inn", "xn", "well_n", "phi1_d", "phi1_b", "vdd", "vss"])
    assert blocks["xdriver"] == ("sum_driver", ["vcm", "sum_gate", "phi1e_d", "phi1e_b", "vdd", "vss"])
    for finger in by_name(sampler, "Mdummy_p"):
        assert finger.nets == ["xp", "vss", "inn", "vss"]
    for finger in by_name(sampler, "Mdummy_n"):
        assert finger.nets == ["xn", "vss", "inp", "vss"]
    for plate in ("b1p", "c1p", "sump", "b1n", "c1n", "sumn"):
        for finger in by_name(sampler, f"Msum_{plate}"):
            assert finger.nets == [plate, "sum_gate", "vcm", "vss"]
    inverters = {i.name.lower(): i.nets[:2] for i in sampler.instances if i.name.lower().startswith("xminv")}
    assert inverters["xminv1_n"] == inverters["xminv1_p"] == ["phi1_b", "phi1"]
    assert inverters["xminv2_n"] == inverters["xminv2_p"] == ["phi1_d", "phi1_b"]
    assert inverters["xminv3_n"] == inverters["xminv3_p"] == ["phi1e_b", "phi1e"]
    assert inverters["xminv4_n"] == inverters["xminv4_p"] == ["phi1e_d", "phi1e_b"]


def test_planted_multiplier_fails():
    found = schematic.check(CASES / "sampler_multiplied.spice")
    assert [(owner, instance.name, instance.parameters["m"]) for owner, instance in found] == \
        [("sampler", "xboot_p", "2")]
    assert schematic.main([str(CASES / "sampler_multiplied.spice")]) == 1


def test_m1_on_our_subcircuit_fails_and_on_a_kit_device_passes():
    kit = ".subckt top a b\nXM1 a b a b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 m=1\n.ends\n"
    assert schematic.multiplied(schematic.parse(kit)) == []
    ours = kit + ".subckt other a b\nx1 a b top M = 1\n.ends\n"
    found = schematic.multiplied(schematic.parse(ours))
    assert [instance.name for _, instance in found] == ["x1"]


@pytest.mark.parametrize("text, words", [
    ("", "no subcircuit"),
    ("* only a comment\n", "no subcircuit"),
    (".subckt top a\nx1 a top\n", "no .ends"),
    ("+ a b\n.subckt top a\n.ends\n", "continuation"),
    (".ends\n", ".ends with no .subckt"),
    (".subckt top a\n.subckt inner b\n.ends\n.ends\n", "inside"),
    (".subckt top a\n.ends\n.subckt top b\n.ends\n", "defined twice"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(NetlistError, match=words):
        schematic.parse(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        schematic.check(tmp_path / "absent.spice")
    assert schematic.main([str(tmp_path / "absent.spice")]) == 1


def test_make_fails_when_a_symbol_of_ours_carries_m(tmp_path):
    folder = clean_copy(tmp_path)
    symbol = folder / "xschem" / "bootstrap.sym"
    text = symbol.read_text()
    assert 'format="@name @pinlist @symname"' in text
    symbol.write_text(text.replace('format="@name @pinlist @symname"', 'format="@name @pinlist @symname m=1"'))
    home = tmp_path / "home"
    home.mkdir()
    result = netlist_from(folder, home)
    assert result.returncode != 0
    assert "FAIL, 2 multiplied instances" in result.stdout
    assert not (folder / "build" / "spice" / "sampler.spice").exists()
