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
    return run_overlap_deck(folder, netlist, (ROOT / "benches" / "overlap.sp").read_text())


def run_overlap_deck(folder: Path, netlist: Path, text: str) -> dict:
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = KIT / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"{library} is missing"
    lines = text.splitlines()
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


@pytest.fixture(scope="module")
def before_repair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("overlap_before")
    return folder, run_overlap(folder, ROOT / "tests" / "cases" / "sampler_before_repair.spice")


@pytest.mark.parametrize("level,vin", [("hi", VDD / 2 + 0.25), ("lo", VDD / 2 - 0.25)])
def test_overlap_before_the_repair_against_hand_estimates(before_repair, level, vin):
    folder, values = before_repair
    current = overlap_hand.series_current_ua(f'.lib "{KIT / "combined" / "sky130.lib.spice"}" tt', vin,
                                             values[f"gate_v_{level}"] - vin, VDD, folder)
    overlap = overlap_hand.overlap_estimate_fc(current, values[f"overlap_ps_{level}"])
    assert 0.5 < values[f"overlap_fc_{level}"] / overlap < 2
    draw = overlap_hand.draw_estimate_fc(values[f"gate_v_{level}"], vin, overlap)
    assert 0.5 < values[f"draw_fc_{level}"] / draw < 2


@pytest.mark.parametrize("level,vin", [("hi", VDD / 2 + 0.25), ("lo", VDD / 2 - 0.25)])
def test_draw_against_cp_vg(bench, level, vin):
    _, values = bench
    draw = overlap_hand.draw_estimate_fc(values[f"gate_v_{level}"], vin, values[f"overlap_fc_{level}"])
    assert 0.5 < values[f"draw_fc_{level}"] / draw < 2


def test_overlap_read_again_through_an_ammeter(tmp_path, bench):
    """The same charge read as the current of a 0 V source in Minput's drain, in a netlist copy.

    The source also carries the displacement current of Minput's gate-drain overlap as the boosted
    gate falls, about 1 fC at tt, so it reads somewhat more than the channel current alone.
    """
    _, values = bench
    netlist = sampler_netlist(tmp_path / "project")
    text = netlist.read_text()
    boot = text.index(".subckt bootstrap")
    body = text[boot:text.index(".ends", boot)]
    minput = next(line for line in body.splitlines() if line.startswith("XMinput "))
    assert minput.split()[1] == "in"
    probed = body.replace(minput, minput.replace("XMinput in ", "XMinput in_probe ", 1) + "\nVprobe in in_probe 0")
    (tmp_path / "probed.spice").write_text(text[:boot] + probed + text[boot + len(body):])
    deck = (ROOT / "benches" / "overlap.sp").read_text()
    deck = deck.replace("save i(vinp)", "save i(v.xdut.xboot_p.vprobe) i(vinp)", 1)
    deck = deck.replace("run\n", "run\nmeas tran q_probe_hi integ i(v.xdut.xboot_p.vprobe) from=92.5n to=107.5n\n"
                        "let probe_fc_hi = 1e15 * q_probe_hi\necho probe_fc_hi = $&probe_fc_hi\n", 1)
    assert "probe_fc_hi" in deck
    bench_copy = tmp_path / "bench"
    bench_copy.mkdir()
    probed_values = run_overlap_deck(bench_copy, tmp_path / "probed.spice", deck)
    assert values["overlap_fc_hi"] <= probed_values["probe_fc_hi"] < 1.3 * values["overlap_fc_hi"]
