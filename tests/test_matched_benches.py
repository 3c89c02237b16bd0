import copy
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from resin.library import CELLS

BENCHES = Path(__file__).parents[1] / "benches"
PROBE = "@m.{instance}.x{name}.m{model}[{what}]"


def figures(text):
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    return {k: float(v) for k, v in found.items()}


def subckt(cell, devices, extra=()):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [d.line() for d in devices] + list(extra) + [f".ends {cell.name}"]
    return "\n".join(lines) + "\n"


def run_deck(folder, deck, netlist, probes=()):
    """The bench deck at tt on a netlist of our own, with extra figures echoed before .endc."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert lib.is_file(), f"{lib} is missing"
    lines = (BENCHES / deck).read_text().splitlines()
    end = lines.index(".endc")
    echoes = []
    for name, expression in probes:
        echoes += [f"let {name} = {expression}", f"echo {name} = $&{name}"]
    text = [lines[0], f'.lib "{lib}" tt', ".include cell.spice"] + lines[1:end] + echoes + lines[end:]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(netlist)
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def small_signal(instance, devices):
    """gm, gmb and gds summed over the named fingers, as ngspice expressions."""
    return [(what, " + ".join(PROBE.format(instance=instance, name=d.name.lower(), model=d.model,
                                           what=what) for d in devices))
            for what in ("gm", "gmbs", "gds")]


@pytest.fixture(scope="module")
def mirror_cell(sky130):
    return CELLS["nmirror_1to4"](sky130, "nmirror_1to4", {})


@pytest.fixture(scope="module")
def pmirror_cell(sky130):
    return CELLS["pmirror_1to4"](sky130, "pmirror_1to4", {})


@pytest.fixture(scope="module")
def pair_cell(sky130):
    return CELLS["npair_abba"](sky130, "npair_abba", {})


def test_mirror_schematic_has_no_ratio_error(tmp_path, mirror_cell, pmirror_cell):
    found = run_deck(tmp_path, "mirror.sp", mirror_cell.subckt() + pmirror_cell.subckt())
    assert found["ratio_error_n_pct"] < 1e-6
    assert found["ratio_error_p_pct"] < 1e-6
    assert found["iref_ua"] == pytest.approx(20)


def test_mirror_moves_by_gm_r_with_a_reference_source_resistor(tmp_path, mirror_cell, pmirror_cell):
    # Raise the reference's source by R: the gate rises by Iref R (1 + gmb / (gm + gds)),
    # and the output, whose drain follows the gate, gains R (gm + gmb + gds) of its current.
    r = 10.0
    devices = copy.deepcopy(mirror_cell.devices)
    reference = [d for d in devices if d.d == "da"]
    for d in reference:
        d.s = "sr"
    netlist = subckt(mirror_cell, devices, [f"Rref sr s {r}"]) + pmirror_cell.subckt()
    found = run_deck(tmp_path, "mirror.sp", netlist, small_signal("xn", reference))
    hand = 100 * r * (found["gm"] + found["gmbs"] + found["gds"])
    assert 0.1 < hand < 1.0
    assert found["ratio_n_signed_pct"] == pytest.approx(hand, rel=0.05)
    assert found["ratio_error_p_pct"] < 1e-6


def test_pair_schematic_has_no_offset(tmp_path, pair_cell):
    found = run_deck(tmp_path, "pair.sp", pair_cell.subckt())
    assert found["offset_uv"] < 0.01
    assert found["id_a_ua"] == pytest.approx(10, rel=1e-3)


def test_pair_resolves_a_third_of_a_microvolt(tmp_path, pair_cell):
    devices = copy.deepcopy(pair_cell.devices)
    for d in devices:
        if d.g == "ga":
            d.g = "gi"
    netlist = subckt(pair_cell, devices, ["Vtrim gi ga 0.3u"])
    found = run_deck(tmp_path, "pair.sp", netlist)
    assert found["offset_signed_uv"] == pytest.approx(-0.3, abs=0.01)
    assert found["offset_uv"] == pytest.approx(0.3, abs=0.01)


def test_pair_offset_with_a_source_resistor_on_a(tmp_path, pair_cell):
    # At balance A's source sits I R higher, so ga must rise by I R (gm + gmb + gds) / gm.
    r = 10.0
    devices = copy.deepcopy(pair_cell.devices)
    side_a = [d for d in devices if d.d == "da"]
    for d in side_a:
        d.s = "sa"
    netlist = subckt(pair_cell, devices, [f"Ra sa s {r}"])
    found = run_deck(tmp_path, "pair.sp", netlist, small_signal("xdut", side_a))
    hand = 1e6 * 10e-6 * r * (found["gm"] + found["gmbs"] + found["gds"]) / found["gm"]
    assert 100 < hand < 200
    assert found["offset_signed_uv"] == pytest.approx(hand, rel=0.05)
