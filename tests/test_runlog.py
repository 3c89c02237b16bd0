import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import runlog  # noqa: E402

LINE = re.compile(r"^(\w+)_x = (\S+)$")


def test_values_are_read_by_name():
    text = "header\na_x = 1.5\nnoise line\nb_x = -2e-3\n"
    assert runlog.read_values(text, LINE, ("a", "b"), "figure") == {"a": 1.5, "b": -2e-3}


@pytest.mark.parametrize("text,words", [
    ("a_x = 1\n", "no figure printed for b"),
    ("a_x = 1\nb_x = one\n", "unreadable figure for b"),
    ("a_x = 1\nb_x = nan\n", "bad or repeated figure for b"),
    ("a_x = 1\nb_x = 2\na_x = 3\n", "bad or repeated figure for a"),
    ("a_x = 1\nb_x = 2\nc_x = 3\n", "bad or repeated figure for c"),
])
def test_missing_garbled_repeated_or_unknown_values_fail(text, words):
    with pytest.raises(runlog.BenchError, match=words):
        runlog.read_values(text, LINE, ("a", "b"), "figure")


def test_run_prints_figures_or_the_reason(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runlog.run("post", lambda text: [("y", "1")]) == 1
    assert "post: " in capsys.readouterr().err
    (tmp_path / "run.log").write_text("a_x = 2\n")
    assert runlog.run("post", lambda text: [("y", len(text))]) == 0
    assert capsys.readouterr().out == "y = 8\n"
