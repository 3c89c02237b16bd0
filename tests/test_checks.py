import io
import os
import re
import shutil
import subprocess
import sys
from contextlib import redirect_stdout
from pathlib import Path

import klayout.db as db
import pytest

from resin.checks.__main__ import main
from resin.checks.centroid import GAP, LIMIT, find_arrays
from resin.checks.rings import find_rings
from resin.library import build
from synthetic_layouts import (CORE, capacitor_array, draw, new_cell, ring_cell, ringed_map, row_array,
                               tap_strip_cell, text, write)

ROOT = Path(__file__).parents[1]
FAULTS = ROOT / "tests" / "faults"


def run_check(*args) -> tuple[int, str]:
    out = io.StringIO()
    with redirect_stdout(out):
        status = main([str(a) for a in args])
    return status, out.getvalue()


# rings

def test_closed_ring_passes(sky130):
    rings = find_rings(*ring_cell(sky130), sky130)
    assert len(rings) == 1
    ring = rings[0]
    assert ring.passed, ring.problems
    assert ring.kind == "p-tap"
    assert ring.holes == 1
    assert ring.least_width == pytest.approx(0.34)
    assert (ring.box.left, ring.box.bottom, ring.box.right, ring.box.top) == pytest.approx(
        (-0.34, -0.34, 4.34, 3.34))


def test_ring_open_by_one_grid_step_fails(sky130):
    rings = find_rings(*ring_cell(sky130, gap=0.005), sky130)
    assert len(rings) == 1
    assert not rings[0].passed
    assert "not one closed loop (0 holes)" in rings[0].problems


def test_ring_meeting_only_at_corners_fails(sky130, tmp_path):
    gds = write(ring_cell(sky130, corners_only=True)[0], tmp_path / "corners.gds")
    status, out = run_check("--expect-ring", "ring_case", gds)
    assert status == 1
    assert "loop narrows to 0.000 um, below difftap.1" in out


@pytest.mark.parametrize("width, passes", [(0.145, False), (0.15, True)])
def test_ring_just_below_the_least_tap_width_fails(sky130, width, passes):
    ring, = find_rings(*ring_cell(sky130, widths=(0.34, 0.34, width, 0.34)), sky130)
    assert ring.least_width == pytest.approx(width)
    assert ring.passed is passes


@pytest.mark.parametrize("left, right", [(0.34, 0.5), (0.5, 0.34)])
def test_least_width_is_the_narrower_side(sky130, left, right):
    ring, = find_rings(*ring_cell(sky130, widths=(left, 0.6, right, 0.6)), sky130)
    assert ring.passed
    assert ring.least_width == pytest.approx(0.34)


@pytest.mark.parametrize("bottom, top", [(0.35, 0.45), (0.45, 0.35)])
def test_least_width_across_top_and_bottom(sky130, bottom, top):
    ring, = find_rings(*ring_cell(sky130, widths=(0.6, bottom, 0.6, top)), sky130)
    assert ring.least_width == pytest.approx(0.35)


def test_content_through_the_ring_fails(sky130):
    ring, = find_rings(*ring_cell(sky130, content=(1.0, 1.0, 5.0, 2.0)), sky130)
    assert not ring.passed
    assert any(p.startswith("content outside the hole") for p in ring.problems)


def test_ntap_ring_is_named_by_its_implant(sky130):
    ring, = find_rings(*ring_cell(sky130, implant="nsdm"), sky130)
    assert ring.kind == "n-tap"
    assert ring.passed


def test_ring_without_implant_fails(sky130):
    ring, = find_rings(*ring_cell(sky130, implant=None), sky130)
    assert ring.kind == "untyped"
    assert not ring.passed


def test_tap_strip_is_not_a_ring(sky130):
    assert find_rings(*tap_strip_cell(sky130), sky130) == []


def test_pfet_cell_has_one_ptap_ring(sky130, tmp_path):
    build("pfet_u4", tmp_path, sky130)
    status, out = run_check("--expect-ring", "pfet_u4", tmp_path / "gds" / "pfet_u4.gds")
    assert status == 0, out
    assert "ring 1 p-tap" in out
    assert "ring 2" not in out


def copy_of_package(tmp_path: Path) -> Path:
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "resin", copy / "resin",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def in_copy(copy: Path, *args) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, *args], cwd=copy, env=env,
                          capture_output=True, text=True)


def apply_patch(copy: Path, patch: Path) -> None:
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("planted", [False, True])
def test_ring_segment_fault(tmp_path, planted):
    copy = copy_of_package(tmp_path)
    if planted:
        apply_patch(copy, FAULTS / "ring_segment.patch")
    built = in_copy(copy, "-m", "resin", "build", "nfet_u4", "--out", "out")
    assert built.returncode == 0, built.stderr
    checked = in_copy(copy, "-m", "resin.checks", "--expect-ring", "nfet_u4", "out/gds/nfet_u4.gds")
    if planted:
        assert checked.returncode == 1, checked.stdout
        assert "not one closed loop" in checked.stdout
    else:
        assert checked.returncode == 0, checked.stdout


MIM_ARRAY = ROOT / "resin" / "cells" / "mim_array.py"
GROUP_LINE = re.compile(r"^  group (\S+), (\d+) units, centroid error ([0-9.]+) um against 0.01 um, (PASS|FAIL)$",
                        re.MULTILINE)


@pytest.mark.parametrize("planted", [False, True])
def test_centroid_swap_fault(tmp_path, planted):
    assert MIM_ARRAY.is_file(), "resin/cells/mim_array.py, the b1/c1 array generator, is not in this tree"
    copy = copy_of_package(tmp_path)
    if planted:
        patch = FAULTS / "centroid_swap.patch"
        assert patch.is_file(), "tests/faults/centroid_swap.patch is not in this tree"
        apply_patch(copy, patch)
    built = in_copy(copy, "-m", "resin", "build", "mim_b1c1", "--out", "out")
    assert built.returncode == 0, built.stderr
    checked = in_copy(copy, "-m", "resin.checks", "--expect-mim", "mim_b1c1", "out/gds/mim_b1c1.gds")
    groups = {name: (int(units), verdict) for name, units, _, verdict in GROUP_LINE.findall(checked.stdout)}
    assert {name: groups.get(name, (0, ""))[0] for name in ("b1p", "c1p", "b1n", "c1n")} == \
        {"b1p": 8, "c1p": 20, "b1n": 8, "c1n": 20}, checked.stdout
    if planted:
        assert checked.returncode == 1, checked.stdout
        assert "off the array centre" in checked.stdout
        failed = {name[:2] for name, (_, verdict) in groups.items() if verdict == "FAIL"}
        assert {"b1", "c1"} <= failed, checked.stdout
    else:
        assert checked.returncode == 0, checked.stdout


def test_fault_patches_say_they_are_deliberate():
    for patch in FAULTS.glob("*.patch"):
        assert "deliberate test bug" in patch.read_text().splitlines()[0], patch.name


# MIM groups

def find_array(layout, cell, tech):
    """The only array of a cell."""
    found = find_arrays(layout, cell, tech)
    assert len(found.arrays) == 1, [a.units for a in found.arrays]
    assert not found.problems, found.problems
    return found.arrays[0]


def array_case(sky130, **options):
    return find_array(*capacitor_array(sky130, ringed_map(CORE), **options), sky130)


def groups_of(array) -> dict:
    return {g.name: g for g in array.groups}


def test_common_centroid_array_passes(sky130):
    array = array_case(sky130)
    assert array.passed, [array.problems] + [(g.name, g.problems) for g in array.groups]
    assert array.units == 90
    counts = {name: g.units for name, g in groups_of(array).items()}
    assert counts == {"b1p": 8, "c1p": 20, "b1n": 8, "c1n": 20, "dummy": 34}
    assert array.worst.error == pytest.approx(0.0, abs=1e-9)
    assert (array.centre.x, array.centre.y) == pytest.approx((19.0, 17.0))


def test_placed_units_are_read_through_the_hierarchy(sky130, tmp_path):
    gds = write(capacitor_array(sky130, ringed_map(CORE), placed=True,
                                moves={(1, 5): (0.0, 0.04)})[0], tmp_path / "placed.gds")
    status, out = run_check("--expect-mim", "array_case", gds)
    assert status == 0, out
    assert "MIM array of 90 units, centre 19.000 17.000 um" in out
    assert "group b1p, 8 units, centroid error 0.0050 um" in out


def test_swapped_b1_and_c1_units_fail(sky130):
    rows = ringed_map(CORE)
    rows[1][5], rows[1][6] = rows[1][6], rows[1][5]
    assert (rows[1][5], rows[1][6]) == ("c1p", "b1p")
    array = find_array(*capacitor_array(sky130, rows), sky130)
    groups = groups_of(array)
    assert not array.passed
    # one pitch of 4 um over 8 and over 20 units
    assert groups["b1p"].error == pytest.approx(4.0 / 8)
    assert groups["c1p"].error == pytest.approx(4.0 / 20)
    assert not groups["b1p"].passed and not groups["c1p"].passed
    assert groups["b1n"].passed and groups["c1n"].passed
    assert array.worst.name == "b1p"


# b1p has 8 units, so moving one of them by d moves its centroid by d / 8
@pytest.mark.parametrize("error, passes", [(LIMIT + 0.00025, False), (LIMIT - 0.00025, True)])
def test_centroid_just_past_and_inside_the_limit(sky130, error, passes):
    array = array_case(sky130, moves={(1, 5): (0.0, 8 * error)})
    group = groups_of(array)["b1p"]
    assert group.error == pytest.approx(error, abs=1e-6)
    assert group.passed is passes
    assert array.passed is passes


def test_centroid_error_is_a_distance(sky130):
    array = array_case(sky130, moves={(1, 5): (0.048, 0.064)})
    assert groups_of(array)["b1p"].error == pytest.approx(0.010, abs=1e-6)


@pytest.mark.parametrize("b1_move, c1_move, worst", [
    (0.16, 0.6, "c1p"),     # 0.02 um against 0.03 um
    (0.24, 0.4, "b1p"),     # 0.03 um against 0.02 um
])
def test_worst_group_in_both_orders(sky130, b1_move, c1_move, worst):
    array = array_case(sky130, moves={(1, 5): (0.0, b1_move), (1, 1): (0.0, c1_move)})
    assert array.worst.name == worst
    assert array.worst.error == pytest.approx(0.03, abs=1e-6)


def test_unlabelled_group_fails(sky130):
    array = array_case(sky130, unlabelled=("c1n",))
    assert not array.passed
    unnamed = [g for g in array.groups if g.name == "?"]
    assert len(unnamed) == 1 and unnamed[0].units == 20
    assert not unnamed[0].passed


def test_label_off_metal_fails(sky130):
    layout, cell = capacitor_array(sky130, ringed_map(CORE))
    text(layout, cell, sky130, "met3", "c1n", -30.0, -30.0)
    found = find_arrays(layout, cell, sky130)
    assert found.arrays[0].passed
    assert not found.passed
    assert any("label c1n" in p and "lies on no met3" in p for p in found.problems)


def test_two_names_on_one_plate_net_fail(sky130):
    layout, cell = capacitor_array(sky130, ringed_map(CORE))
    text(layout, cell, sky130, "met3", "b1p", 1.0, 1.0)
    array = find_array(layout, cell, sky130)
    assert not array.passed
    assert "b1p,dummy" in groups_of(array)


def test_label_on_the_drawing_layer_names_a_group(sky130):
    layout, cell = capacitor_array(sky130, ringed_map(CORE), unlabelled=("b1n",))
    text(layout, cell, sky130, "met3", "b1n", -0.5, -2.0, purpose="drawing")
    array = find_array(layout, cell, sky130)
    assert array.passed
    assert groups_of(array)["b1n"].units == 8


def test_top_plate_vias_over_capm_keep_plates_apart(sky130):
    with_top = array_case(sky130, top_plate=True)
    without = array_case(sky130, top_plate=False)
    assert [g.name for g in with_top.groups] == [g.name for g in without.groups]
    assert len(with_top.groups) == 5


def two_plates(sky130, labels=("a", None), joined=False, top_plate=False):
    """Two units on plates of their own, with a via3 beside each unit on its plate."""
    layout, cell = new_cell("pair")
    for x, plate, via, label in ((0.0, (-0.14, 3.0), 2.5, labels[0]),
                                 (6.0, (5.0, 8.14), 5.3, labels[1])):
        draw(layout, cell, sky130, "capm", (x, 0.0, x + 2.0, 2.0))
        draw(layout, cell, sky130, "met3", (plate[0], -0.14, plate[1], 2.14))
        draw(layout, cell, sky130, "via3", (via, 1.0, via + 0.2, 1.2))
        if top_plate:
            draw(layout, cell, sky130, "via3", (x + 0.9, 0.9, x + 1.1, 1.1))
        if label:
            text(layout, cell, sky130, "met3", label, plate[0] + 0.5, 0.5)
    if top_plate:
        draw(layout, cell, sky130, "met4", (0.0, 0.0, 8.0, 0.6))
        for x in (0.0, 6.0):
            draw(layout, cell, sky130, "met4", (x + 0.8, 0.0, x + 1.2, 1.2))
    if joined:
        draw(layout, cell, sky130, "met4", (2.4, 0.9, 5.6, 1.3))
    return find_array(layout, cell, sky130)


def test_via3_away_from_capm_joins_met3_to_met4(sky130):
    apart = two_plates(sky130)
    assert sorted(g.name for g in apart.groups) == ["?", "a"]
    joined = two_plates(sky130, joined=True)
    assert [(g.name, g.units) for g in joined.groups] == [("a", 2)]
    assert joined.passed


@pytest.mark.parametrize("via1, joined", [(True, True), (False, False)])
def test_plates_joined_through_met1(sky130, via1, joined):
    layout, cell = new_cell("met1_link")
    for x, plate in ((0.0, (-0.14, 3.0)), (6.0, (5.0, 8.14))):
        draw(layout, cell, sky130, "capm", (x, 0.0, x + 2.0, 2.0))
        draw(layout, cell, sky130, "met3", (plate[0], -0.14, plate[1], 2.14))
    text(layout, cell, sky130, "met3", "a", 0.36, 0.5)
    for x in (2.5, 5.3):
        draw(layout, cell, sky130, "via2", (x, 1.0, x + 0.2, 1.2))
        draw(layout, cell, sky130, "met2", (x - 0.1, 0.9, x + 0.3, 1.3))
        if via1:
            draw(layout, cell, sky130, "via", (x + 0.025, 1.025, x + 0.175, 1.175))
    draw(layout, cell, sky130, "met1", (2.4, 0.9, 5.6, 1.3))
    array = find_array(layout, cell, sky130)
    if joined:
        assert [(g.name, g.units) for g in array.groups] == [("a", 2)]
    else:
        assert sorted(g.name for g in array.groups) == ["?", "a"]


def test_via3_over_capm_keeps_the_plates_apart(sky130):
    array = two_plates(sky130, labels=("a", "b"), top_plate=True)
    assert sorted((g.name, g.units) for g in array.groups) == [("a", 1), ("b", 1)]


def test_one_name_on_two_nets_fails(sky130):
    array = two_plates(sky130, labels=("a", "a"))
    assert [g.name for g in array.groups] == ["a", "a"]
    assert not any(g.passed for g in array.groups)
    assert "name a labels 2 separate plate nets" in array.groups[0].problems


def test_capm_without_plate_fails(sky130):
    layout, cell = capacitor_array(sky130, ringed_map(CORE))
    draw(layout, cell, sky130, "capm", (100.0, 100.0, 102.0, 102.0))
    found = find_arrays(layout, cell, sky130)
    assert not found.passed
    stray = found.arrays[-1]
    assert stray.units == 1 and stray.groups == []
    assert any("has no met3 plate" in p for p in stray.problems)


def test_cell_without_capm_has_no_array(sky130):
    assert find_arrays(*ring_cell(sky130), sky130) is None


# command line

def test_cli_prints_groups_and_worst(sky130, tmp_path):
    gds = write(capacitor_array(sky130, ringed_map(CORE), moves={(1, 5): (0.0, 0.04)})[0],
                tmp_path / "array.gds")
    status, out = run_check("--expect-mim", "array_case", gds)
    assert status == 0, out
    assert "group b1p, 8 units, centroid error 0.0050 um against 0.01 um, PASS" in out
    assert "worst centroid error 0.0050 um (b1p)" in out
    assert out.rstrip().endswith("checks PASS, 1 of 1 files pass")


def test_cli_fails_an_off_centre_group(sky130, tmp_path):
    gds = write(capacitor_array(sky130, ringed_map(CORE), moves={(1, 5): (0.0, 0.16)})[0],
                tmp_path / "array.gds")
    status, out = run_check(gds)
    assert status == 1
    assert "off the array centre" in out


def test_cli_file_without_ring_or_capacitor_passes(sky130, tmp_path):
    layout, cell = new_cell("bare")
    gds = write(layout, tmp_path / "bare.gds")
    status, out = run_check(gds)
    assert status == 0
    assert "no guard ring" in out and "no MIM capacitor" in out
    status, out = run_check("--expect-mim", "bare", gds)
    assert status == 1


def test_cli_expected_cell_must_be_among_the_files(sky130, tmp_path):
    gds = write(ring_cell(sky130)[0], tmp_path / "ring.gds")
    status, out = run_check("--expect-ring", "ring_cas", gds)
    assert status == 2


def test_cli_missing_file_fails(tmp_path):
    status, out = run_check(tmp_path / "absent.gds")
    assert status == 2
    assert "no such file, FAIL" in out


def test_cli_garbled_files_fail(sky130, tmp_path):
    whole = Path(write(ring_cell(sky130)[0], tmp_path / "whole.gds")).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    text_file = tmp_path / "text.gds"
    text_file.write_text("HEADER 600\nBGNLIB\n")
    for path in (cut, text_file):
        status, out = run_check(path)
        assert status == 2, path.name
        assert "not a readable layout" in out


def test_cli_needs_exactly_one_top_cell(tmp_path):
    empty = db.Layout()
    empty.write(str(tmp_path / "empty.gds"))
    two = db.Layout()
    two.create_cell("first")
    two.create_cell("second")
    two.write(str(tmp_path / "two.gds"))
    status, out = run_check(tmp_path / "empty.gds", tmp_path / "two.gds")
    assert status == 2
    assert "holds no cell" in out
    assert "has 2 top cells (first, second)" in out


def test_cli_one_bad_file_among_good_ones_fails(sky130, tmp_path):
    good = write(ring_cell(sky130)[0], tmp_path / "ring.gds")
    status, out = run_check(good, tmp_path / "absent.gds")
    assert status == 2
    assert "ring_case PASS" in out
    assert "checks FAIL, 1 of 2 files pass" in out


def ring_and_loose_sides(tech):
    """A closed ring, and round it a second ring cut at its four corners into bars that hold nothing."""
    layout, cell = ring_cell(tech, name="two_rings")
    for side in ((-1.5, -1.5, 5.5, -1.16), (-1.5, 4.16, 5.5, 4.5),
                 (-1.5, -0.8, -1.16, 3.8), (5.16, -0.8, 5.5, 3.8)):
        draw(layout, cell, tech, "tap", side)
        draw(layout, cell, tech, "psdm", (side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125))
    return layout


def test_ring_cut_into_loose_sides_fails_only_with_its_count(sky130, tmp_path):
    # The cut ring is not seen as a ring at all, so only the expected count catches it.
    gds = write(ring_and_loose_sides(sky130), tmp_path / "two.gds")
    status, out = run_check("--expect-ring", "two_rings", gds)
    assert status == 0, out
    status, out = run_check("--expect-ring", "two_rings=2", gds)
    assert status == 1
    assert "1 guard rings found where 2 were expected, FAIL" in out
    status, out = run_check("--expect-ring", "two_rings=1", gds)
    assert status == 0, out


@pytest.mark.parametrize("entry", ["two_rings=0", "two_rings=two", "=2"])
def test_garbled_ring_count_is_refused(sky130, tmp_path, entry):
    gds = write(ring_and_loose_sides(sky130), tmp_path / "two.gds")
    status, out = run_check("--expect-ring", entry, gds)
    assert status == 2


def test_cli_refuses_a_missing_kit(sky130, tmp_path):
    gds = write(ring_cell(sky130)[0], tmp_path / "ring.gds")
    status, out = run_check("--kit", "nokit", gds)
    assert status == 2


# arrays of a whole block

def two_rows(sky130, spacing: float, first=None, second=None, label="met3"):
    """Two rows of five 2 um units, the second spacing um east of the first, edge to edge."""
    layout, cell = new_cell("block_case")
    row_array(layout, cell, sky130, 0.0, 0.0, ("a1", "b1"), moves=first, label=label)
    row_array(layout, cell, sky130, 18.0 + spacing, 0.0, ("a2", "b2"), moves=second, label=label)
    return layout, cell


def test_rows_apart_are_two_arrays_each_on_its_own_centre(sky130):
    found = find_arrays(*two_rows(sky130, 30.0), sky130)
    assert found.passed
    assert [a.units for a in found.arrays] == [5, 5]
    assert [c for a in found.arrays for c in (a.centre.x, a.centre.y)] == pytest.approx([9.0, 1.0, 57.0, 1.0])
    assert [[g.name for g in a.groups] for a in found.arrays] == [["a1", "b1"], ["a2", "b2"]]
    assert all(g.judged and g.error == pytest.approx(0.0, abs=1e-9) for a in found.arrays for g in a.groups)
    assert found.widest_step == pytest.approx(2.0)
    assert found.closest == pytest.approx(30.0)


@pytest.mark.parametrize("spacing, arrays", [(GAP - 0.005, 1), (GAP + 0.005, 2)])
def test_rows_just_inside_and_past_the_gap(sky130, spacing, arrays):
    found = find_arrays(*two_rows(sky130, spacing), sky130)
    assert len(found.arrays) == arrays
    # as one array, each row's groups stand half the array away from its centre
    assert found.passed is (arrays == 2)


def test_diagonal_spacing_is_a_distance(sky130):
    layout, cell = new_cell("diagonal")
    row_array(layout, cell, sky130, 0.0, 0.0, ("a1", "b1"))
    # 12 um east and 16 um north of the first row's corner unit: 20 um apart
    row_array(layout, cell, sky130, 18.0 + 12.0, 2.0 + 16.0, ("a2", "b2"))
    assert len(find_arrays(layout, cell, sky130).arrays) == 1
    layout, cell = new_cell("diagonal")
    row_array(layout, cell, sky130, 0.0, 0.0, ("a1", "b1"))
    row_array(layout, cell, sky130, 18.0 + 12.0, 2.0 + 16.01, ("a2", "b2"))
    assert len(find_arrays(layout, cell, sky130).arrays) == 2


# moving the middle a unit by d moves a's centroid by d / 3, moving a b unit moves b's by d / 2
@pytest.mark.parametrize("first, second, worsts", [
    ({2: 0.06, 1: 0.02}, {2: 0.03, 1: 0.06}, [("a1", 0.02), ("b2", 0.03)]),
    ({2: 0.03, 1: 0.06}, {2: 0.06, 1: 0.02}, [("b1", 0.03), ("a2", 0.02)]),
])
def test_worst_group_of_each_array_in_both_orders(sky130, first, second, worsts):
    found = find_arrays(*two_rows(sky130, 30.0, first, second), sky130)
    assert [(a.worst.name, round(a.worst.error, 6)) for a in found.arrays] == worsts
    assert all(not a.passed for a in found.arrays)


def test_group_just_inside_the_limit_in_a_block(sky130):
    found = find_arrays(*two_rows(sky130, 30.0, {1: 2 * (LIMIT - 0.00025)}, {1: 2 * (LIMIT + 0.00025)}), sky130)
    assert [a.passed for a in found.arrays] == [True, False]


def test_label_on_met2_names_a_group(sky130):
    found = find_arrays(*two_rows(sky130, 30.0, label="met2"), sky130)
    assert found.passed
    assert [[g.name for g in a.groups] for a in found.arrays] == [["a1", "b1"], ["a2", "b2"]]


@pytest.mark.parametrize("metal, purpose", [("met1", "label"), ("met2", "pin"), ("met4", "drawing")])
def test_labels_on_every_metal_and_purpose(sky130, metal, purpose):
    layout, cell = new_cell("labels")
    row_array(layout, cell, sky130, 0.0, 0.0, ("a", "b"), label=None)
    text(layout, cell, sky130, "met3", "b", 0.0, 2.95)
    # a stack from the a strip up to met4 and down to met1
    for layer, box in (("met4", (-0.5, -1.2, 0.5, -0.7)), ("via3", (-0.1, -1.05, 0.1, -0.85)),
                       ("via2", (0.2, -1.05, 0.4, -0.85)), ("met2", (0.1, -1.15, 1.5, -0.75)),
                       ("via", (1.2, -1.025, 1.35, -0.875)), ("met1", (1.1, -1.15, 2.0, -0.75))):
        draw(layout, cell, sky130, layer, box)
    at = {"met1": (1.8, -0.95), "met2": (1.0, -0.95), "met4": (-0.3, -0.95)}[metal]
    text(layout, cell, sky130, metal, "a", *at, purpose=purpose)
    found = find_arrays(layout, cell, sky130)
    assert found.passed, (found.problems, [(g.name, g.problems) for g in found.arrays[0].groups])
    assert [g.name for g in found.arrays[0].groups] == ["a", "b"]


def test_one_net_in_two_arrays_is_one_name(sky130):
    layout, cell = two_rows(sky130, 30.0)
    # the a strips joined by one met3 line, named a1 on both ends
    draw(layout, cell, sky130, "met3", (-0.14, -2.5, 48.0 + 16.14, -2.0))
    for x in (-0.14, 48.0 - 0.14):
        draw(layout, cell, sky130, "met3", (x, -2.5, x + 0.5, -0.7))
    found = find_arrays(layout, cell, sky130)
    assert [[g.name for g in a.groups] for a in found.arrays] == [["a1,a2", "b1"], ["a1,a2", "b2"]]
    assert not found.passed
    layout, cell = new_cell("shared")
    row_array(layout, cell, sky130, 0.0, 0.0, ("vss", "b1"))
    row_array(layout, cell, sky130, 48.0, 0.0, ("vss", "b2"), label=None)
    text(layout, cell, sky130, "met3", "b2", 48.0, 2.95)
    draw(layout, cell, sky130, "met3", (-0.14, -2.5, 48.0 + 16.14, -2.0))
    for x in (-0.14, 48.0 - 0.14):
        draw(layout, cell, sky130, "met3", (x, -2.5, x + 0.5, -0.7))
    found = find_arrays(layout, cell, sky130)
    assert found.passed, [(g.name, g.problems) for a in found.arrays for g in a.groups]
    assert [[(g.name, g.units) for g in a.groups] for a in found.arrays] == [[("b1", 2), ("vss", 3)], [("b2", 2), ("vss", 3)]]


def labelled_subcells(sky130, top_label: bool):
    """Two placed copies of a row whose a strip is labelled bottom inside the copy."""
    layout, cell = new_cell("placed")
    row = layout.create_cell("row")
    row_array(layout, row, sky130, 0.0, 0.0, ("bottom", "b"), label=None)
    text(layout, row, sky130, "met3", "bottom", 0.0, -0.95)
    for k, x in enumerate((0.0, 50.0)):
        cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DVector(x, 0.0))))
        text(layout, cell, sky130, "met3", f"b{k}", x, 2.95)
        if top_label:
            text(layout, cell, sky130, "met2" if k else "met3", f"boot{k}_bottom", x + 16.0, -0.95)
    if top_label:
        draw(layout, cell, sky130, "via2", (66.0 - 0.1, -1.05, 66.0 + 0.1, -0.85))
        draw(layout, cell, sky130, "met2", (65.5, -1.15, 66.5, -0.75))
    return layout, cell


def test_label_of_the_top_cell_outranks_a_placed_cells_own(sky130):
    found = find_arrays(*labelled_subcells(sky130, top_label=True), sky130)
    assert found.passed, [(g.name, g.problems) for a in found.arrays for g in a.groups]
    assert [[g.name for g in a.groups] for a in found.arrays] == [["b0", "boot0_bottom"], ["b1", "boot1_bottom"]]


def test_one_name_from_placed_cells_on_two_nets_fails(sky130):
    found = find_arrays(*labelled_subcells(sky130, top_label=False), sky130)
    assert not found.passed
    bottoms = [g for a in found.arrays for g in a.groups if g.name == "bottom"]
    assert len(bottoms) == 2
    assert all("name bottom labels 2 separate plate nets" in g.problems for g in bottoms)


def bank(sky130, name: str | None = "boot"):
    """Three units on one met3 plate, unevenly spaced, so its centroid is 0.1667 um off the centre."""
    layout, cell = new_cell("bank_case")
    for x in (0.0, 4.0, 9.0):
        draw(layout, cell, sky130, "capm", (x, 0.0, x + 2.0, 2.0))
    draw(layout, cell, sky130, "met3", (-0.14, -0.14, 11.14, 2.14))
    if name:
        text(layout, cell, sky130, "met3", name, 0.5, -0.05)
    return layout, cell


def test_one_group_bank_is_shown_and_not_judged(sky130, tmp_path):
    found = find_arrays(*bank(sky130), sky130)
    array, = found.arrays
    group, = array.groups
    assert array.bank and not group.judged
    assert group.error == pytest.approx(5.5 - 16.0 / 3)
    assert not group.off_centre and array.passed
    assert array.worst is None
    status, out = run_check("--expect-mim", "bank_case=1", write(bank(sky130)[0], tmp_path / "bank.gds"))
    assert status == 0, out
    assert ("  group boot, 3 units, centroid error 0.1667 um, not judged, since one plate net holds "
            "the whole array and there is no ratio to keep\n") in out


def test_unnamed_bank_fails(sky130, tmp_path):
    status, out = run_check(write(bank(sky130, None)[0], tmp_path / "bank.gds"))
    assert status == 1
    assert "not judged" in out and "unnamed group" in out and "FAIL" in out


@pytest.mark.parametrize("entry, status", [("block_case", 0), ("block_case=2", 0),
                                           ("block_case=1", 1), ("block_case=3", 1)])
def test_expected_array_count(sky130, tmp_path, entry, status):
    gds = write(two_rows(sky130, 30.0)[0], tmp_path / "block.gds")
    found, out = run_check("--expect-mim", entry, gds)
    assert found == status, out
    if status:
        assert f"2 MIM arrays found where {entry[-1]} were expected, FAIL" in out


@pytest.mark.parametrize("entry", ["block_case=0", "block_case=two", "block_case=-1", "=2", "block_case=2.0"])
def test_garbled_array_count_is_refused(sky130, tmp_path, entry):
    gds = write(two_rows(sky130, 30.0)[0], tmp_path / "block.gds")
    status, out = run_check("--expect-mim", entry, gds)
    assert status == 2
    assert out == ""
