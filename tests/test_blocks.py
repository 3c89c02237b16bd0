import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from resin.blocks import BLOCKS
from resin.blocks.bootstrap import CBOOT_UNITS as BOOTSTRAP_UNITS
from resin.blocks.bootstrap import bootstrap
from resin.blocks.sum_driver import CBOOT_UNITS as DRIVER_UNITS
from resin.blocks.sum_driver import sum_driver
from resin.cells.common import ParameterError

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"bootstrap": ["in", "out", "bulk", "track", "hold", "vdd", "vss"],
         "sum_driver": ["in", "gate", "track", "hold", "vdd", "vss"]}
INNER = {"bootstrap": ["top", "bottom", "gate"], "sum_driver": ["top", "bottom"]}
METALS = ("met1", "met2", "met3", "met4")


@pytest.fixture(scope="module")
def drawn(sky130):
    return {name: maker(sky130) for name, maker in BLOCKS.items()}


def region(canvas, tech, name):
    index = canvas.layout.layer(*tech.layer(name))
    return db.Region(canvas.cell.begin_shapes_rec(index)).merged()


def top_labels(canvas, tech):
    """Every label of the top cell itself, as (text, layer, point in dbu)."""
    found = []
    for name in METALS:
        index = canvas.layout.layer(*tech.layer(name, "label"))
        for shape in canvas.cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, name, shape.text.trans.disp))
    return found


def test_both_blocks_build_with_their_cboot_units(drawn, sky130):
    for name, units in (("bootstrap", BOOTSTRAP_UNITS), ("sum_driver", DRIVER_UNITS)):
        canvas = drawn[name].canvas
        capm = region(canvas, sky130, "capm")
        assert capm.count() == units
        assert all(p.bbox().width() == 3725 and p.bbox().height() == 3725 for p in capm.each())
    assert region(drawn["bootstrap"].canvas, sky130, "dnwell").count() == 1
    assert region(drawn["sum_driver"].canvas, sky130, "dnwell").is_empty()


@pytest.mark.parametrize("maker", [bootstrap, sum_driver])
def test_cboot_count_of_zero_stops_the_build(sky130, maker):
    with pytest.raises(ParameterError, match="cboot_units = 0 must be at least 1"):
        maker(sky130, cboot_units=0)
    with pytest.raises(ParameterError, match="cboot_units must be a whole number"):
        maker(sky130, cboot_units=2.5)
    one = maker(sky130, cboot_units=1)
    assert region(one.canvas, sky130, "capm").count() == 1


def test_switch_finger_below_the_diffusion_rule_stops_the_build(sky130):
    with pytest.raises(ParameterError, match=r"switch_finger = 0\.4 um is below 0\.42 um \(difftap\.2"):
        bootstrap(sky130, switch_finger=0.40)
    with pytest.raises(ParameterError, match="switch_finger must be a number"):
        bootstrap(sky130, switch_finger="2")

    # 0.42 um clears the rule but does not divide the 12 um switch
    with pytest.raises(ParameterError, match=r"switch_finger = 0\.42 um does not divide"):
        bootstrap(sky130, switch_finger=0.42)
    narrow = bootstrap(sky130, switch_finger=1.0)
    gates = region(narrow.canvas, sky130, "poly") & region(narrow.canvas, sky130, "diff")
    # twelve switch fingers and the eight other 1 um devices
    assert sum(1 for g in gates.each() if g.bbox().height() == 1000) == 12 + 8


@pytest.mark.parametrize("name", ["bootstrap", "sum_driver"])
def test_ports_and_inner_nets_are_labelled_on_metal_in_the_top_cell(drawn, sky130, name):
    canvas = drawn[name].canvas
    labels = top_labels(canvas, sky130)
    texts = [text for text, _, _ in labels]
    assert sorted(texts) == sorted(PORTS[name] + INNER[name])
    outline = canvas.cell.bbox()
    for text, layer, point in labels:
        metal = region(canvas, sky130, layer)
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, text
        if text in PORTS[name]:
            assert min(point.x - outline.left, outline.right - point.x) <= 800, text


@pytest.mark.parametrize("name,sides", [
    ("bootstrap", {"in": "east", "out": "east", "bulk": "east", "track": "west", "hold": "west"}),
    ("sum_driver", {"gate": "east", "in": "east", "track": "west", "hold": "west"})])
def test_pin_sides(drawn, sky130, name, sides):
    canvas = drawn[name].canvas
    outline = canvas.cell.bbox()
    found = {}
    for text, _, point in top_labels(canvas, sky130):
        if text in sides:
            found[text] = "west" if point.x - outline.left < outline.right - point.x else "east"
    assert found == sides


def _connectivity(canvas, tech):
    """Nets from tap and source/drain diffusion up to met3, as the layout joins them."""
    flat = db.Layout()
    flat.dbu = canvas.layout.dbu
    cell = flat.create_cell("flat")
    cell.copy_tree(canvas.cell)
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    layer = {name: l2n.make_polygon_layer(flat.layer(*tech.layer(name)), name)
             for name in ("tap", "diff", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")}
    sd = layer["diff"] - layer["poly"]
    l2n.register(sd, "sd")
    stack = [layer["li1"], layer["mcon"], layer["met1"], layer["via"], layer["met2"], layer["via2"], layer["met3"]]
    for lower in (layer["tap"], sd):
        l2n.connect(lower)
        l2n.connect(lower, layer["licon1"])
    l2n.connect(layer["licon1"], layer["li1"])
    for a, b in zip(stack, stack[1:]):
        l2n.connect(a)
        l2n.connect(a, b)
    l2n.connect(stack[-1])
    l2n.extract_netlist()
    return l2n, layer


def _bulk_joins(drawn_block, tech):
    """For the bulk drains of Mbulk_tie and Mbulk_hold, whether the p-well's tap ring reaches
    each through the layout's wiring, with the count of tap ring shapes found."""
    canvas = drawn_block.canvas
    l2n, layer = _connectivity(canvas, tech)
    island = drawn_block.island
    ring_point = db.DPoint((island.pwell_top.x1 + island.pwell_top.x2) / 2 + 0.6,
                           (island.pwell_top.y1 + island.pwell_top.y2) / 2)
    ring = l2n.probe_net(layer["tap"], ring_point)
    assert ring is not None
    ring_met2 = l2n.shapes_of_net(ring, layer["met2"], True)
    joins = {}
    for inst in canvas.cell.each_inst():
        for child in [inst] + ([i for i in inst.cell.each_inst()] if inst.cell.name.endswith("_island") else []):
            name = child.cell.name
            if name.endswith(("_mbulk_tie", "_mbulk_hold")):
                box = child.dbbox()
                if child is not inst:
                    box = box.moved(inst.dtrans.disp)
                found = [t for t in drawn_block.terminals
                         if t.net == "bulk" and box.left - 1.0 < t.x < box.right + 1.0 and t.y < box.top]
                assert len(found) == 1, name
                point = db.Point(round(found[0].x * 1000), round(found[0].y * 1000))
                drain = l2n.probe_net(layer["met2"], db.DPoint(found[0].x, found[0].y))
                assert drain is not None, name
                key = "hold" if name.endswith("hold") else "tie"
                joins[key] = not ring_met2.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
    return joins


def test_switch_pwell_is_one_net_with_the_bulk_devices(drawn, sky130):
    block = drawn["bootstrap"]
    canvas = block.canvas

    # Mswitch and Mbulk_tie stand in the one hole of the p-well's tap ring, over the one dnwell
    dnwell = region(canvas, sky130, "dnwell")
    tap = region(canvas, sky130, "tap")
    inside = tap & dnwell.sized(-int(sky130.dnwell_nwell_hole * 1000))
    assert inside.count() == 1 and inside.holes().count() == 1
    hole = db.Region(inside.holes().each().__next__())
    island = [inst for inst in canvas.cell.each_inst() if inst.cell.name.endswith("_island")][0]
    isolated = [child for child in island.cell.each_inst() if child.cell.name.endswith(("_mswitch", "_mbulk_tie"))]
    assert len(isolated) == 2
    diff = region(canvas, sky130, "diff")
    for child in isolated:
        box = child.bbox().moved(island.trans.disp)
        assert (diff & db.Region(box)).count() >= 1
        assert ((diff & db.Region(box)) - hole).is_empty(), child.cell.name

    # the ring is joined to the drains of Mbulk_tie and Mbulk_hold
    assert _bulk_joins(block, sky130) == {"tie": True, "hold": True}


def test_bulk_via_open_patch_splits_the_pwell_from_the_bulk_devices(sky130, tmp_path):
    patch = ROOT / "tests" / "faults" / "bulk_via_open.patch"
    assert patch.read_text().startswith("deliberate test bug")
    copy = tmp_path / "resin"
    subprocess.run(["cp", "-r", str(ROOT / "resin"), str(copy)], check=True)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    script = (
        "import sys\n"
        f"sys.path.append({str(ROOT / 'tests')!r})\n"
        "import resin\n"
        "from resin import tech\n"
        "from resin.blocks.bootstrap import bootstrap\n"
        "from test_blocks import _bulk_joins\n"
        "t = tech.load()\n"
        "print(resin.__file__)\n"
        "print(sorted(_bulk_joins(bootstrap(t), t).items()))\n"
    )
    run = subprocess.run(["python3", "-c", script], cwd=tmp_path, check=True, capture_output=True, text=True)
    where, verdict = run.stdout.splitlines()
    assert where.startswith(str(tmp_path))
    assert verdict == "[('hold', False), ('tie', False)]"
