import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parents[1] / "benches" / "licon_floor.sp"


def figures(text):
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    return {k: float(v) for k, v in found.items()}


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert lib.is_file(), f"{lib} is missing"
    lines = DECK.read_text().splitlines()
    deck = "\n".join([lines[0], f'.lib "{lib}" tt'] + lines[1:]) + "\n"
    folder = tmp_path_factory.mktemp("floor")
    (folder / "floor.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "floor.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def test_floor_agrees_with_the_first_order_estimate(tt_run):
    # the estimate comes from gm, gmb and gds of the reference finger
    floor, linear = tt_run["floor_loss_pct"], tt_run["linear_loss_pct"]
    assert abs(floor - linear) < 0.1 * linear


def test_floor_is_above_the_unit_current_limit(tt_run):
    assert tt_run["floor_loss_pct"] > 2.0
    assert 150 < tt_run["id_ua"] < 300
