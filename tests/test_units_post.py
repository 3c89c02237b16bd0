import sys
from pathlib import Path

import post_scripts
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import units_post  # noqa: E402

LOG = """ngspice run
id_ref_n4_ua = 876.28
loss_n4_pct = {n4}
loss_n8_pct = {n8}
loss_p4_pct = {p4}
"""


@pytest.mark.parametrize("values,cell,worst", [
    ((1.0, 2.5, 0.5), "n8", 2.5),
    ((2.5, 1.0, 0.5), "n4", 2.5),
    ((0.5, 1.0, 2.5), "p4", 2.5),
    ((-0.3, -0.1, -0.2), "n8", -0.1),
])
def test_worst_is_the_largest_loss_in_any_order(values, cell, worst):
    n4, n8, p4 = values
    losses = units_post.read_losses(LOG.format(n4=n4, n8=n8, p4=p4))
    assert units_post.worst(losses) == (cell, worst)


def run_post(tmp_path, text):
    return post_scripts.run_post("units_post.py", tmp_path, text)


def test_loss_just_past_the_limit_is_printed_unrounded(tmp_path):
    result = run_post(tmp_path, LOG.format(n4=2.0001, n8=1.9, p4=0.3))
    assert result.returncode == 0
    assert "id_loss_pct = 2.0001" in result.stdout


@pytest.mark.parametrize("text,words", [
    (None, "run.log"),
    ("", "no loss printed"),
    (LOG.format(n4=1, n8=1, p4="nan"), "bad or repeated"),
    (LOG.format(n4=1, n8="1.2.3", p4=1), "unreadable"),
    (LOG.format(n4=1, n8=1, p4=1) + "loss_n4_pct = 3\n", "bad or repeated"),
    ("loss_n4_pct = 1\nloss_p4_pct = 1\n", "no loss printed for n8"),
])
def test_missing_or_garbled_log_fails(tmp_path, text, words):
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert words in result.stderr
    assert "id_loss_pct" not in result.stdout
