import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def make_report(tmp_path, target, deck, case):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "benches").mkdir()
    shutil.copy(CASES / case, tmp_path / "benches" / deck)
    return subprocess.run(["make", target], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)


@pytest.mark.parametrize("target,deck,case,words", [
    ("build/reports/licon_floor.txt", "licon_floor.sp", "silent_deck.sp", "no loss figures at tt"),
    ("build/reports/dac_summing_coupling.txt", "dac_summing_coupling.sp", "one_figure_deck.sp", ""),
])
def test_report_without_its_figures_fails(tmp_path, target, deck, case, words):
    result = make_report(tmp_path, target, deck, case)
    assert result.returncode != 0
    assert words in result.stderr
    assert not (tmp_path / target).exists()
