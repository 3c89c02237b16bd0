import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import post_scripts
import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
DAC_SIDE = 3.385
UNITS = [f"dac{side}{k}" for side in "pn" for k in range(8)]


def sampler_netlist(folder: Path, patch: str | None) -> Path:
    """The sampler netlist made by the project's own target in a copy, with a fault patch applied."""
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    for name in ("xschem", "resin"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(ROOT / "tests" / "faults" / patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    home = folder / "home"
    home.mkdir()
    made = subprocess.run(["make", "-s", "build/spice/sampler.spice"], cwd=folder,
                          env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=120)
    assert made.returncode == 0, made.stdout + made.stderr
    return folder / "build" / "spice" / "sampler.spice"


def run_bench(folder: Path, netlist: Path) -> tuple[dict, dict]:
    """The dac deck at tt on a netlist, then its post script: the deck's and the script's figures."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = KIT / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"{library} is missing"
    lines = (ROOT / "benches" / "dac.sp").read_text().splitlines()
    deck = [lines[0], f'.lib "{library}" tt', f'.include "{netlist}"'] + lines[1:]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "Error" not in result.stdout + result.stderr, result.stdout[-2000:] + result.stderr[-2000:]
    printed = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    post = post_scripts.run_post("dac_post.py", folder, result.stdout)
    assert post.returncode == 0, post.stderr
    return printed, {k: float(v) for k, v in (line.split(" = ") for line in post.stdout.splitlines())}


def limit() -> float:
    rows = tomllib.loads((ROOT / "signoff" / "sampler.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "dac_ratio")


def kit_expression(path: Path, name: str) -> str:
    found = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", path.read_text(), re.M)
    assert found, f"no .param {name} in {path}"
    return found.group(1)


def tt_value(expression: str) -> float:
    # The tt section of the kit's library sets corner_factor to 1, and the nominal file scales
    # each corner term by 0, so only the nominal part is left.
    text = expression.replace("corner_factor", "1")
    assert re.fullmatch(r"[0-9eE.+\-* ]+", text), f"unexpected kit expression {expression!r}"
    return eval(text)


def mim_model_ff(w: float, l: float) -> float:
    """cap_mim_m3_1 as the kit's combined model computes it at tt."""
    model = (KIT / "combined" / "continuous" / "models_capacitors.spice").read_text()
    body = model[model.index(".subckt  sky130_fd_pr__cap_mim_m3_1"):model.index(".ends sky130_fd_pr__cap_mim_m3_1")]
    assert "wc = {w+sw_cap_mim_dw*1e6}" in body and "lc = {l+sw_cap_mim_dw*1e6}" in body
    assert "carea = {sw_cap_mim_ca*wc*lc*" in body and "c = {carea}" in body
    parameters = KIT / "combined" / "continuous" / "parameters_cap_nom.spice"
    area = tt_value(kit_expression(parameters, "sw_cap_mim_ca"))
    bias = tt_value(kit_expression(parameters, "sw_cap_mim_dw")) * 1e6
    return area * (w + bias) * (l + bias) * 1e15


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dac_clean")
    return run_bench(folder, sampler_netlist(folder / "project", None))


def test_schematic_units_are_alike(clean):
    printed, values = clean
    weights = [printed[f"weight_af_{u}"] for u in UNITS]
    assert len(set(weights)) == 1
    assert [printed[f"own_af_{u}"] for u in UNITS] == weights
    assert values["unit_error_pct"] == 0
    assert values["own_plate_error_pct"] == 0


def test_unit_weight_against_the_kit_model(clean):
    # 2 fF/um2 on a side of 3.385 um widened by 0.15 um gives 24.99 fF
    printed, values = clean
    hand_ff = mim_model_ff(DAC_SIDE, DAC_SIDE)
    assert hand_ff == pytest.approx(2.0 * (DAC_SIDE + 0.15) ** 2, rel=1e-9)
    assert printed["weight_af_dacp0"] / 1000 == pytest.approx(hand_ff, rel=0.02)
    assert values["mean_n_ff"] == pytest.approx(hand_ff, rel=0.02)


def with_coupling(netlist: Path, capacitor: str) -> Path:
    """A copy of the sampler netlist with one more element inside the sampler subcircuit."""
    lines = netlist.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt sampler "))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    copy = netlist.with_name("sampler_coupled.spice")
    copy.write_text("\n".join(lines[:end] + [capacitor] + lines[end:]) + "\n")
    return copy


def test_coupling_into_b1p(tmp_path, clean):
    # 50 aF from dacp0 to b1p on the clean schematic
    netlist = with_coupling(sampler_netlist(tmp_path / "project", None), "Cdacp0_b1p dacp0 b1p 50a")
    printed, values = run_bench(tmp_path, netlist)

    # unit 0 carries 50 aF more, against a mean raised by an eighth of it
    unit_af = clean[0]["weight_af_dacp1"]
    hand = 100 * 50 * 7 / 8 / (unit_af + 50 / 8)
    assert printed["weight_af_dacp0"] == pytest.approx(unit_af + 50, abs=0.2)
    assert values["unit_error_pct"] == pytest.approx(hand, rel=0.01)
    assert values["unit_error_pct"] > limit()
    assert values["worst_unit"] == 0
    assert values["own_plate_error_pct"] == 0
