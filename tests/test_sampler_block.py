import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from resin.blocks.bootstrap import CBOOT_UNITS as BOOT_UNITS
from resin.blocks.sum_driver import CBOOT_UNITS as DRIVER_UNITS

from resin import schematic
from resin.blocks import build
from resin.blocks.driver import Drawn, Part
from resin.blocks.sampler import PORTS, sampler
from resin.cells.common import ParameterError
from resin.layout import Box, Canvas

ROOT = Path(__file__).resolve().parents[1]
METALS = ("met1", "met2", "met3", "met4", "met5")
CBOOT_SIDE = 3.725
INNER = {"xboot_p_top": "boot_p", "xboot_p_bottom": "boot_p", "xboot_p_gate": "boot_p",
         "xboot_n_top": "boot_n", "xboot_n_bottom": "boot_n", "xboot_n_gate": "boot_n",
         "xdriver_top": "sum_driver", "xdriver_bottom": "sum_driver", "sum_gate": "sum_driver"}


@pytest.fixture(scope="module")
def block(sky130, tmp_path_factory):
    out = tmp_path_factory.mktemp("sampler")
    drawn = build("sampler", out, sky130)
    layout = db.Layout()
    layout.read(str(out / "gds" / "sampler.gds"))
    return drawn, layout, layout.cell("sampler")


def metal(layout, cell, tech, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def labels(layout, cell, tech):
    """Labels of the top cell itself, as text: [(layer, point in dbu)]."""
    found = {}
    for name in METALS:
        for shape in cell.shapes(layout.layer(*tech.layer(name, "label"))).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((name, shape.text.trans.disp))
    return found


def on(region, point):
    return not region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


def test_every_port_is_labelled_on_metal_with_its_pin_at_the_block_edge(block, sky130):
    _, layout, top = block
    found = labels(layout, top, sky130)
    bbox = top.bbox()
    short = {}
    for net in PORTS:
        assert len(found.get(net, [])) == 1, net
        layer, point = found[net][0]
        assert on(metal(layout, top, sky130, layer), point), net
        pins = [s.bbox() for s in top.shapes(layout.layer(*sky130.layer(layer, "pin"))).each()
                if s.bbox().contains(point)]
        assert len(pins) == 1, net
        pin = pins[0]
        gap = min(pin.left - bbox.left, bbox.right - pin.right, pin.bottom - bbox.bottom, bbox.top - pin.top)
        if gap:
            short[net] = gap * layout.dbu
    assert len(PORTS) == 31
    assert not short, f"pins short of the block's box {top.dbbox()} by (um): {short}"


def test_inner_labels_sit_on_the_cells_they_name(block, sky130):
    drawn, layout, top = block
    found = labels(layout, top, sky130)
    for text, name in INNER.items():
        assert len(found.get(text, [])) == 1, text
        layer, point = found[text][0]
        box = drawn.placed[name].box
        where = db.DBox(box.x1, box.y1, box.x2, box.y2).to_itype(layout.dbu)
        instances = [i for i in top.each_inst() if i.bbox() == where]
        assert len(instances) == 1, name
        inst = instances[0]
        own = metal(layout, inst.cell, sky130, layer).transformed(inst.cplx_trans)
        assert on(own, point), f"{text} is not on {layer} of {name}"


def drawn_kinds(drawn) -> Counter:
    kinds = Counter()
    for placed in drawn.placed.values():
        cell = placed.drawn
        if isinstance(cell, Drawn):
            for part in cell.plan.row + cell.plan.island:
                if isinstance(part, Part):
                    kinds[("nfet" if part.polarity == "n" else "pfet", part.w, part.l)] += part.fingers
            kinds[("mim", CBOOT_SIDE, CBOOT_SIDE)] += cell.plan.cboot_units
        else:
            # the arrays' dummy units have both plates on vss
            for cap in cell.devices:
                if cap.top != cap.bottom:
                    kinds[("mim", cap.w, cap.l)] += 1
    return kinds


def schematic_kinds(subckts: dict, name: str) -> Counter:
    kinds = Counter()
    for instance in subckts[name].instances:
        if instance.target.lower() in subckts:
            kinds += schematic_kinds(subckts, instance.target.lower())
            continue
        kind = next(k for k in ("nfet", "pfet", "mim") if k in instance.target)
        w, l = (float(instance.parameters[key]) for key in ("w", "l"))
        kinds[(kind, w, l)] += int(instance.parameters.get("m", 1))
    return kinds


def test_drawn_devices_match_the_schematic(block):
    run = subprocess.run(["make", "-s", "build/spice/sampler.spice"], cwd=ROOT, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    subckts = schematic.parse((ROOT / "build" / "spice" / "sampler.spice").read_text())
    wanted = schematic_kinds(subckts, "sampler")
    # the b1/c1 units, two input bootstraps and the sum-side driver
    assert wanted[("mim", CBOOT_SIDE, CBOOT_SIDE)] == 56 + 2 * BOOT_UNITS + DRIVER_UNITS
    assert drawn_kinds(block[0]) == wanted


@pytest.mark.parametrize("params, message", [
    ({"column": 5}, "column = 5 um is too narrow"),
    ({"columns": 16.0}, "unknown floorplan parameter columns"),
    ({"edge": "wide"}, "edge must be a number"),
    ({"sum_units": 0}, "sum_units must be a whole number"),
])
def test_bad_floorplan_parameter_stops_the_build(sky130, params, message):
    with pytest.raises(ParameterError, match=f"^sampler: {message}"):
        sampler(sky130, **params)


@pytest.mark.parametrize("mirror, box", [
    ("", Box(11.0, 22.0, 13.0, 25.0)),
    ("x", Box(7.0, 22.0, 9.0, 25.0)),
    ("y", Box(11.0, 15.0, 13.0, 18.0)),
    ("xy", Box(7.0, 15.0, 9.0, 18.0)),
])
def test_place_mirrors_the_cell_and_its_pins_alike(sky130, mirror, box):
    parent = Canvas.new(sky130, "parent")
    child = Canvas.new(sky130, "child", parent.layout)
    child.pin("a", "met2", child.box("met2", Box(1.0, 2.0, 3.0, 5.0)))
    parent.place(child, 10.0, 20.0, mirror)
    assert parent.bbox() == box
    assert parent.pins[0].box == box


def test_place_refuses_an_unknown_mirror(sky130):
    parent = Canvas.new(sky130, "parent")
    child = Canvas.new(sky130, "child", parent.layout)
    with pytest.raises(ValueError, match="mirror"):
        parent.place(child, 0.0, 0.0, "r90")
