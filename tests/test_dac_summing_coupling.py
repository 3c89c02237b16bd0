import os
import re
import subprocess
from pathlib import Path

DECK = Path(__file__).parents[1] / "benches" / "dac_summing_coupling.sp"


def test_study_matches_the_hand_figure(tmp_path):
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    found = {k: float(v) for k, v in re.findall(r"^(\w+_pct) = (\S+)$", result.stdout, re.M)}

    # unit 0 carries 25.05 fF against a mean of (25.05 + 7 x 25) / 8 fF
    hand = 100 * (25.05 / ((25.05 + 7 * 25) / 8) - 1)
    assert abs(found["summing_node_error_pct"] - hand) < 0.01 * hand
    assert abs(found["own_plate_error_pct"]) < 1e-6
