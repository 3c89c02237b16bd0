import klayout.db as db
import pytest

from resin.cells.common import ParameterError
from resin.cells.nfet_unit import nfet_unit
from resin.cells.pfet_unit import pfet_unit
from resin.cells.ptap_ring import ptap_ring
from resin.layout import Box


def region(gen, tech, name, purpose="drawing"):
    layout = gen.canvas.layout
    index = layout.layer(*tech.layer(name, purpose))
    return db.Region(gen.canvas.cell.begin_shapes_rec(index))


@pytest.mark.parametrize("fingers,dummies", [(1, 0), (3, 1), (4, 2)])
def test_nfet_netlist_follows_parameters(sky130, fingers, dummies):
    gen = nfet_unit(sky130, w=1.5, l=0.18, fingers=fingers, dummies=dummies)
    assert gen.ports == ["d", "g", "s", "b"]
    active = [d for d in gen.devices if d.g == "g"]
    dummy = [d for d in gen.devices if d.g != "g"]
    assert len(active) == fingers and len(dummy) == 2 * dummies
    assert all(d.w == 1.5 and d.l == 0.18 for d in gen.devices)
    assert all({d.d, d.s} == {"d", "s"} for d in active)
    assert all(d.d == d.g == d.s for d in dummy)
    text = gen.subckt()
    assert text.startswith(f".subckt {gen.name} d g s b\n")
    assert text.count("sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.18") == fingers + 2 * dummies


@pytest.mark.parametrize("fingers,dummies", [(1, 1), (4, 1), (5, 2)])
def test_drawn_gates_follow_parameters(sky130, fingers, dummies):
    gen = nfet_unit(sky130, w=1.0, l=0.15, fingers=fingers, dummies=dummies)
    diff = region(gen, sky130, "diff").merged()
    gates = region(gen, sky130, "poly") & diff
    assert gates.count() == fingers + 2 * dummies
    for gate in gates.each():
        box = gate.bbox()
        assert box.width() == 150 and box.height() == 1000
    assert diff.count() == 1


def test_pfet_has_its_well_and_tap(sky130):
    gen = pfet_unit(sky130, w=1.0, l=0.35, fingers=2, dummies=1)
    well = region(gen, sky130, "nwell").merged()
    assert well.count() == 1
    assert (region(gen, sky130, "diff") - well).is_empty()
    assert (region(gen, sky130, "tap") - well).is_empty()
    assert "sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35" in gen.subckt()
    assert {pin.net for pin in gen.canvas.pins} == {"d", "g", "s", "b"}


def test_shapes_are_on_grid(sky130):
    gen = pfet_unit(sky130, w=0.42, l=0.35, fingers=3, dummies=1, contacts=2)
    layout = gen.canvas.layout
    for index in layout.layer_indexes():
        for shape in gen.canvas.cell.shapes(index).each():
            box = shape.bbox()
            assert all(v % 5 == 0 for v in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("maker,params,words", [
    (pfet_unit, dict(l=0.34), ["l = 0.34", "0.35", "lmin"]),
    (pfet_unit, dict(l=0.15), ["l = 0.15", "pfet_01v8_lvt"]),
    (nfet_unit, dict(w=0.41), ["w = 0.41", "difftap.2"]),
    (pfet_unit, dict(w=0.3), ["w = 0.3", "difftap.2"]),
    (nfet_unit, dict(l=0.14), ["l = 0.14", "0.15"]),
    (nfet_unit, dict(fingers=0), ["fingers = 0", "at least 1"]),
    (nfet_unit, dict(w=-1.0), ["w = -1.0", "positive"]),
    (nfet_unit, dict(dummies=-1), ["dummies = -1"]),
    (nfet_unit, dict(contacts=0), ["contacts = 0"]),
    (nfet_unit, dict(fingrs=4), ["unknown parameter fingrs"]),
    (nfet_unit, dict(w="1u"), ["w must be a number"]),
    (nfet_unit, dict(fingers=2.0), ["fingers must be a whole number"]),
    (nfet_unit, dict(w=1.0003), ["grid", "x.1b"]),
])
def test_bad_parameters_name_the_rule(sky130, maker, params, words):
    with pytest.raises(ParameterError) as error:
        maker(sky130, **params)
    for word in words:
        assert word in str(error.value)


def test_ring_is_one_closed_loop(sky130):
    gen = ptap_ring(sky130, box=Box(0, 0, 4, 3), net="vss")
    tap = region(gen, sky130, "tap").merged()
    assert tap.count() == 1
    assert tap.holes().count() == 1
    assert tap.holes().bbox() == db.Box(0, 0, 4000, 3000)
    licons = region(gen, sky130, "licon1")
    assert (licons - tap).is_empty() and licons.count() > 20
    assert gen.ports == ["vss"]


@pytest.mark.parametrize("params,words", [
    (dict(box=None), ["box must be a Box"]),
    (dict(box=Box(0, 0, 0, 2)), ["no area"]),
    (dict(box=Box(0, 0, 2, 2), width=0.2), ["width = 0.2", "licon.1"]),
    (dict(box=Box(0, 0, 2, 2), net="v ss"), ["net must be"]),
    (dict(box=Box(0, 0, 2, 2), nett="vss"), ["unknown parameter nett"]),
])
def test_bad_ring_parameters(sky130, params, words):
    with pytest.raises(ParameterError) as error:
        ptap_ring(sky130, **params)
    for word in words:
        assert word in str(error.value)
