import sys
from pathlib import Path

import post_scripts
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import mirror_post  # noqa: E402

LOG = """ngspice run
iref_ua = 20
ratio_error_n_pct = {n}
ratio_error_p_pct = {p}
"""


@pytest.mark.parametrize("values,cell,worst", [
    ((0.05, 0.09), "p", 0.09),
    ((0.09, 0.05), "n", 0.09),
    ((0.0, 0.0), "n", 0.0),
])
def test_worst_is_the_larger_error_in_either_order(values, cell, worst):
    n, p = values
    errors = mirror_post.read_errors(LOG.format(n=n, p=p))
    assert mirror_post.worst(errors) == (cell, worst)


def run_post(tmp_path, text):
    return post_scripts.run_post("mirror_post.py", tmp_path, text)


def test_error_just_past_the_limit_is_printed_unrounded(tmp_path):
    result = run_post(tmp_path, LOG.format(n=0.1, p=0.50001))
    assert result.returncode == 0
    assert "ratio_error_pct = 0.50001" in result.stdout


@pytest.mark.parametrize("text,words", [
    (None, "run.log"),
    ("", "no ratio error printed"),
    (LOG.format(n=0.1, p="nan"), "bad, negative or repeated"),
    (LOG.format(n=-0.1, p=0.2), "bad, negative or repeated"),
    (LOG.format(n="0.1.2", p=0.2), "unreadable"),
    (LOG.format(n=0.1, p=0.1) + "ratio_error_n_pct = 0.3\n", "bad, negative or repeated"),
    ("ratio_error_n_pct = 0.1\n", "no ratio error printed for p"),
])
def test_missing_or_garbled_log_fails(tmp_path, text, words):
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert words in result.stderr
    assert "ratio_error_pct" not in result.stdout
