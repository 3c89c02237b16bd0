import sys
from pathlib import Path

import post_scripts
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import overlap_report  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def log(hi=0.4, lo=0.6, extra=""):
    return f"q_overlap_hi = 4e-16\noverlap_fc_hi = {hi}\noverlap_fc_lo = {lo}\n{extra}"


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


@pytest.mark.parametrize("hi,lo,level", [(0.7, 0.3, 1), (0.3, 0.7, 0)])
def test_worse_level_wins_in_either_order(tmp_path, hi, lo, level):
    values = figures(post_scripts.run_post("overlap_post.py", tmp_path, log(hi, lo)))
    assert values["worst_level"] == level
    assert values["overlap_fc"] == pytest.approx(0.7)


@pytest.mark.parametrize("text,words", [
    (None, "run.log"),
    ("", "no overlap charge printed"),
    (log().replace("overlap_fc_lo = 0.6\n", ""), "no overlap charge printed for level lo"),
    (log(lo="0.6.1"), "unreadable"),
    (log(lo="nan"), "non-finite"),
    (log(extra="overlap_fc_hi = 0.2\n"), "repeated"),
])
def test_missing_or_garbled_log_fails(tmp_path, text, words):
    result = post_scripts.run_post("overlap_post.py", tmp_path, text)
    assert result.returncode != 0
    assert words in result.stderr


def corner_folder(root, name, worst, hi=None, lo=None, post=None, run=None):
    folder = root / name
    folder.mkdir(parents=True)
    hi, lo = (worst, worst / 2) if hi is None else (hi, lo)
    (folder / "post.log").write_text(post if post is not None else
                                     f"overlap_fc = {max(hi, lo)}\nworst_level = {int(hi >= lo)}\n")
    (folder / "run.log").write_text(run if run is not None else
                                    f"overlap_fc_hi = {hi}\noverlap_fc_lo = {lo}\ndraw_fc_hi = 46.4\n"
                                    "draw_fc_lo = 29.6\nbulk_fc_hi = -19.0\nbulk_fc_lo = -8.7\n"
                                    "undershoot_v_hi     =  -4.19e-01 at=  8.275e-08\n"
                                    "undershoot_v_lo = -0.438\nundershoot_v_driver = -0.477\n")


def run_report(root, pending_text=""):
    limits = root / "limits.toml"
    limits.write_text("".join(f'[[corner]]\nname = "{name}"\n' for name in CORNERS))
    pending = root / "pending"
    pending.write_text(pending_text)
    return overlap_report.main([str(root / "runs"), "--limits", str(limits), "--pending", str(pending)])


@pytest.mark.parametrize("worst,passes", [(1.0001, False), (0.9999, True)])
def test_limit_of_one_femtocoulomb(tmp_path, worst, passes, capsys):
    for name, charge in zip(CORNERS, (0.2, worst, 0.5)):
        corner_folder(tmp_path / "runs", name, charge)
    assert (run_report(tmp_path) == 0) is passes
    assert "at ss_cold" in capsys.readouterr().out


@pytest.mark.parametrize("hi,lo", [(0.3, 1.2), (1.2, 0.3)])
def test_either_level_over_the_limit_fails(tmp_path, hi, lo):
    for name in CORNERS:
        corner_folder(tmp_path / "runs", name, 0.1, hi=hi if name == "ff_hot" else 0.1, lo=lo if name == "ff_hot" else 0.05)
    assert run_report(tmp_path) == 1


@pytest.mark.parametrize("post,run,words", [
    ("", None, "no overlap_fc"),
    ("overlap_fc = 0.5\nworst_level = x\n", None, "unreadable worst_level"),
    (None, "overlap_fc_hi = 0.5\n", "no overlap_fc_lo"),
    (None, "overlap_fc_hi = 0.5\noverlap_fc_lo = O.2\n", "unreadable overlap_fc_lo"),
    ("overlap_fc = 0.9\nworst_level = 1\n", None, "not the worse"),
])
def test_garbled_corner_fails(tmp_path, post, run, words, capsys):
    corner_folder(tmp_path / "runs", "tt", 0.5)
    corner_folder(tmp_path / "runs", "ss_cold", 0.5)
    corner_folder(tmp_path / "runs", "ff_hot", 0.5, post=post, run=run)
    assert run_report(tmp_path) == 1
    assert words in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, capsys):
    corner_folder(tmp_path / "runs", "tt", 0.5)
    corner_folder(tmp_path / "runs", "ss_cold", 0.5)
    assert run_report(tmp_path) == 1
    assert "ff_hot" in capsys.readouterr().err


def test_unreadable_limits_file_fails(tmp_path, capsys):
    assert overlap_report.main([str(tmp_path), "--limits", str(tmp_path / "nokit.toml")]) == 1
    assert "cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize("pending_text,passes", [
    ("resin:review:input_vss_contact  open: 8.6 fC at ss_hot\n", True),
    ("resin:review:cb_bottom_undershoot  open: mentions resin:review:input_vss_contact\n", False),
    ("resin:review:input_vss_contact_old  open\n", False),
    ("", False),
])
def test_miss_over_the_limit_passes_only_when_its_row_is_listed(tmp_path, pending_text, passes, capsys):
    for name in CORNERS:
        corner_folder(tmp_path / "runs", name, 1.0001 if name == "ff_hot" else 0.5)
    assert (run_report(tmp_path, pending_text) == 0) is passes
    assert ("listed miss" in capsys.readouterr().out) is passes


def test_listed_row_does_not_excuse_a_garbled_corner(tmp_path, capsys):
    for name in CORNERS:
        corner_folder(tmp_path / "runs", name, 2.0, post="" if name == "tt" else None)
    assert run_report(tmp_path, "resin:review:input_vss_contact  open\n") == 1
    assert "no overlap_fc" in capsys.readouterr().err


def test_missing_pending_list_fails_a_miss(tmp_path, capsys):
    for name in CORNERS:
        corner_folder(tmp_path / "runs", name, 2.0)
    limits = tmp_path / "limits.toml"
    limits.write_text("".join(f'[[corner]]\nname = "{name}"\n' for name in CORNERS))
    assert overlap_report.main([str(tmp_path / "runs"), "--limits", str(limits),
                                "--pending", str(tmp_path / "nokit_pending")]) == 1
    assert "cannot be read" in capsys.readouterr().err
