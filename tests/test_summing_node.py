import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from resin import tech as kit

BENCHES = Path(__file__).parents[1] / "benches"
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(BENCHES))
import summing_node  # noqa: E402

UNTIED = (CASES / "summing_untied.spice").read_text()


def run(*args):
    return subprocess.run([sys.executable, str(BENCHES / "summing_node.py"), *map(str, args)],
                          capture_output=True, text=True)


def rows_of(text):
    caps = summing_node.capacitors(text)
    found = {net: summing_node.mim_units(text, net) for net in summing_node.SUMMING}
    units = {net: count for net, (count, _) in found.items()}
    rows = {net: summing_node.split(caps, net, {*summing_node.PLATES, *tops}) for net, (_, tops) in found.items()}
    return rows, units


def totals_of(text):
    caps = summing_node.capacitors(text)
    return {net: sum(summing_node.coupling(caps, net).values()) for net in summing_node.SUMMING}


# met3 of b1p over open substrate, a hand figure of 10 fF: 400 um2 area and 123 um of open edge
DRAWN = {"area": 400.0, "shield_edge": 0.0, "plate_edge": 0.0, "open_edge": 123.0}


@pytest.fixture
def block_gds(tmp_path):
    """One met3 plate labelled b1p, 20 x 20 um, over nothing."""
    tech = kit.load()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    top.shapes(layout.layer(*tech.layer("met3"))).insert(db.Box(0, 0, 20000, 20000))
    top.shapes(layout.layer(*tech.layer("met3", "label"))).insert(db.Text("b1p", db.Trans(10000, 10000)))
    path = tmp_path / "blk.gds"
    layout.write(str(path))
    return path


def test_split_by_hand():
    rows, units = rows_of(UNTIED)
    b1p = rows["b1p"]
    assert units["b1p"] == 8
    assert b1p["vss"] == pytest.approx(20e-15)
    assert b1p["substrate"] == pytest.approx(7.2e-15)
    assert b1p["summing"] == pytest.approx({"c1p": 3e-15})
    assert b1p["plates"] == pytest.approx(1e-15)
    assert b1p["else"] == pytest.approx(0.75e-15)
    # the capacitor between two pieces of b1p is inside the net
    assert b1p["parasitic"] == pytest.approx(30.95e-15)
    # the DAC drive plate of sump counts as its own plate, not as a parasitic
    assert rows["sump"]["plates"] == pytest.approx(0.5e-15)
    assert rows["sump"]["summing"] == pytest.approx({"sumn": 1e-15})
    # a capacitor written over a continuation line
    assert rows["b1n"]["plates"] == pytest.approx(2e-15)


def test_greatest_of_the_rest_in_both_orders():
    rows, _ = rows_of(UNTIED)
    assert rows["b1p"]["greatest"] == ("vcm", pytest.approx(0.5e-15))
    swapped = UNTIED.replace("C4 b1p vcm 0.5f", "C4 b1p vcm 0.25f").replace("C5 b1p phi1 0.25f", "C5 b1p phi1 0.5f")
    rows, _ = rows_of(swapped)
    assert rows["b1p"]["greatest"] == ("phi1", pytest.approx(0.5e-15))


def test_a_tied_substrate_cannot_be_split():
    caps = summing_node.capacitors((CASES / "summing_tied.spice").read_text())
    with pytest.raises(summing_node.NetlistError, match="substrate nodes"):
        summing_node.split(caps, "b1p")


@pytest.mark.parametrize("case, inside", [
    ("summing_share_high.spice", False),
    ("summing_share_upper.spice", True),
    ("summing_untied.spice", True),
    ("summing_share_lower.spice", True),
    ("summing_share_low.spice", False),
])
def test_substrate_share_held_within_a_factor_of_two(case, inside):
    text = (CASES / case).read_text()
    rows, units = rows_of(text)
    # a drawn plate whose hand figure equals the extracted substrate
    drawn = dict(DRAWN, area=rows["b1p"]["substrate"] / summing_node.MET3_AREA, open_edge=0.0)
    lines, share_ok, others_ok = summing_node.report(rows, units, totals_of(text), drawn, case)
    assert share_ok is inside
    assert others_ok
    assert any(line.startswith("b1p_substrate_per_unit_ff = ") for line in lines)


def test_totals_agree_with_the_tied_extraction():
    rows, units = rows_of(UNTIED)
    totals = totals_of((CASES / "summing_tied.spice").read_text())
    assert totals["b1p"] == pytest.approx(rows["b1p"]["total"])
    _, _, others_ok = summing_node.report(rows, units, totals, DRAWN, "case")
    assert others_ok


@pytest.mark.parametrize("scale, agrees", [(1.031, False), (1.029, True), (0.971, True), (0.969, False)])
def test_totals_held_to_three_percent(scale, agrees):
    rows, units = rows_of(UNTIED)
    totals = totals_of(UNTIED)
    totals["c1p"] *= scale
    _, share_ok, others_ok = summing_node.report(rows, units, totals, DRAWN, "case")
    assert share_ok
    assert others_ok is agrees


@pytest.mark.parametrize("substrate, agrees", [(20.3e-15, False), (19.9e-15, True), (5.05e-15, True),
                                               (4.95e-15, False)])
def test_hand_figure_within_a_factor_of_two(substrate, agrees):
    assert summing_node.hand_substrate(**DRAWN) == pytest.approx(10e-15, rel=2e-3)
    rows, units = rows_of(UNTIED)
    rows["b1p"]["substrate"] = substrate
    _, _, others_ok = summing_node.report(rows, units, totals_of(UNTIED), DRAWN, "case")
    assert others_ok is agrees


def test_fringe_beside_a_shield_reaches_less_of_the_substrate():
    near, far = summing_node.fringe_reach(summing_node.SHIELD_SPACE), summing_node.fringe_reach(100.0)
    assert 0 < near < summing_node.fringe_reach(summing_node.PLATE_SPACE) < far < 1


def test_drawn_plate_by_hand(block_gds):
    drawn = summing_node.drawn_met3(block_gds, "blk", ["b1p"])["b1p"]
    assert drawn == pytest.approx({"area": 400.0, "shield_edge": 0.0, "plate_edge": 0.0, "open_edge": 80.0})


def test_report_passes_a_listed_miss_only(block_gds, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("resin:review:summing_parasitic   open: substrate share\n")
    args = ["report", "--untied", CASES / "summing_share_high.spice", "--signoff", CASES / "summing_share_high.spice",
            "--gds", block_gds, "--cell", "blk", "--pending", pending]
    result = run(*args)
    assert result.returncode == 0, result.stderr
    assert "listed miss: resin:review:summing_parasitic" in result.stdout
    pending.write_text("resin:review:other   open\n")
    result = run(*args)
    assert result.returncode == 1
    assert "outside a factor of 2" in result.stdout


def test_report_within_the_band_passes(block_gds, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    result = run("report", "--untied", CASES / "summing_untied.spice", "--signoff", CASES / "summing_tied.spice",
                 "--gds", block_gds, "--cell", "blk", "--pending", pending)
    assert result.returncode == 0, result.stderr
    assert "b1p_substrate_per_unit_ff = 0.900" in result.stdout
    assert "listed miss" not in result.stdout


def test_table_prints_a_fixed_format():
    result = run("table", CASES / "summing_untied.spice")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[1].split() == ["net", "units", "vss", "substrate", "summing", "else", "parasitic", "plates",
                                "greatest", "else"]
    assert lines[2].split() == ["b1p", "8", "20.00", "7.20", "3.00", "0.75", "30.95", "1.00", "vcm", "0.50"]


@pytest.mark.parametrize("args, message", [
    (["table", CASES / "no_such.spice"], "no_such.spice is missing"),
    (["table", CASES / "summing_garbled.spice"], "unreadable value"),
    (["table", CASES / "summing_no_sumn.spice"], "sumn"),
    (["table", CASES / "summing_tied.spice"], "substrate nodes"),
    (["report", "--untied", CASES / "summing_untied.spice", "--signoff", CASES / "summing_tied.spice",
      "--gds", CASES / "no_such.gds"], "no_such.gds is missing"),
    (["report", "--untied", CASES / "summing_untied.spice", "--signoff", CASES / "summing_no_sumn.spice",
      "--gds", CASES / "no_such.gds"], "sumn"),
])
def test_bad_input_fails(args, message):
    result = run(*args)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


@pytest.fixture
def line_gds(tmp_path):
    """A 10 um met3 line labelled b1p between two vss wires, 0.3 um above and 0.4 um below,
    joined 2 um past the line's end."""
    tech = kit.load()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    met3 = top.shapes(layout.layer(*tech.layer("met3")))
    met3.insert(db.Box(0, 0, 10000, 500))
    met3.insert(db.Box(-3000, 800, 12500, 1300))
    met3.insert(db.Box(-3000, -900, 12500, -400))
    met3.insert(db.Box(12000, -900, 12500, 1300))
    labels = top.shapes(layout.layer(*tech.layer("met3", "label")))
    labels.insert(db.Text("b1p", db.Trans(5000, 250)))
    labels.insert(db.Text("vss", db.Trans(12250, 0)))
    path = tmp_path / "line.gds"
    layout.write(str(path))
    return path


def test_sidewall_by_hand():
    # met3, 100 um at 0.3 um: 7.4 fF / 0.7; one track out 7.4 fF / 1.5
    assert summing_node.sidewall({("met3", 0.3): 100.0}) == pytest.approx(7.4e-15 / 0.7)
    assert summing_node.sidewall({("met3", 0.3): 100.0}, 0.8) == pytest.approx(7.4e-15 / 1.5)
    # met2, 50 um at 0.6 um: 2.5 fF / 0.9; two tracks out 2.5 fF / 2.5
    lengths = {("met3", 0.3): 100.0, ("met2", 0.6): 50.0}
    assert summing_node.sidewall(lengths, 1.6) == pytest.approx(7.4e-15 / 2.3 + 2.5e-15 / 2.5)


def test_lengths_beside_vss_by_spacing(line_gds):
    lengths = summing_node.beside_vss(line_gds, "blk", ["b1p"])["b1p"]
    assert lengths[("met3", 0.3)] == pytest.approx(10.0)
    assert lengths[("met3", 0.4)] == pytest.approx(10.0)
    assert sum(lengths.values()) == pytest.approx(20.0)


def test_spacing_prints_both_moves(line_gds):
    result = run("spacing", CASES / "summing_untied.spice", "--gds", line_gds, "--cell", "blk", "--nets", "b1p")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("b1p: vss 20.00 fF extracted; beside vss wires met1 none; met2 none; "
                                    "met3 10.0 um at 0.3, 10.0 um at 0.4; by the sidewall law 1.98 fF")
    assert "1 track out" in result.stdout and "2 tracks out" in result.stdout


@pytest.mark.parametrize("args, message", [
    (["spacing", CASES / "summing_untied.spice", "--gds", CASES / "no_such.gds", "--cell", "blk"], "no_such.gds"),
    (["spacing", CASES / "summing_tied.spice", "--gds", CASES / "no_such.gds", "--cell", "blk"], "substrate nodes"),
])
def test_spacing_on_bad_input_fails(args, message):
    result = run(*args)
    assert result.returncode == 1
    assert message in result.stderr


def test_spacing_on_a_missing_net_fails(line_gds):
    result = run("spacing", CASES / "summing_untied.spice", "--gds", line_gds, "--cell", "blk", "--nets", "c1p")
    assert result.returncode == 1
    assert "nets named 'c1p'" in result.stderr


@pytest.mark.parametrize("study_vss, agrees", [
    # hand drop 100 um at 0.3 um to 1.1 um: 7.4 fF (1 / 0.7 - 1 / 1.5) = 5.638 fF
    (20e-15 - 2.80e-15, False),
    (20e-15 - 2.83e-15, True),
    (20e-15 - 11.2e-15, True),
    (20e-15 - 11.3e-15, False),
])
def test_study_drop_held_within_a_factor_of_two(study_vss, agrees):
    rows = {"b1p": {"vss": 20e-15}}
    lines, good = summing_node.study_lines(rows, {"b1p": {("met3", 0.3): 100.0}}, {"b1p": {"vss": study_vss}},
                                           {"b1p": {("met3", 1.1): 100.0}})
    assert good is agrees
    assert lines[0].startswith("b1p study: ")


def test_study_without_its_gds_fails(line_gds):
    result = run("spacing", CASES / "summing_untied.spice", "--gds", line_gds, "--cell", "blk", "--nets", "b1p",
                 "--study", CASES / "summing_untied.spice", CASES / "no_such.gds")
    assert result.returncode == 1
    assert "no_such.gds is missing" in result.stderr
