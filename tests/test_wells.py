import klayout.db as db
import pytest

from resin.cells.common import ParameterError
from resin.cells.deep_nwell import deep_nwell
from resin.cells.nwell_ring import nwell_ring
from resin.layout import Box
from resin.library import CELLS

DEVICE = dict(w=1.0, l=0.15, fingers=2, dummies=1)


def region(gen, tech, name):
    layout = gen.canvas.layout
    index = layout.layer(*tech.layer(name))
    return db.Region(gen.canvas.cell.begin_shapes_rec(index)).merged()


def um(value: float) -> int:
    return round(value * 1000)


def loops(tap: db.Region) -> list[db.Polygon]:
    """Tap polygons that are closed loops, one hole each."""
    return [p for p in tap.each() if p.holes() == 1]


def test_nwell_ring_is_one_closed_loop_in_its_well(sky130):
    gen = nwell_ring(sky130, box=Box(0, 0, 4, 3))
    tap = region(gen, sky130, "tap")
    assert tap.count() == 1 and tap.holes().count() == 1
    assert tap.holes().bbox() == db.Box(0, 0, 4000, 3000)
    well = region(gen, sky130, "nwell")
    assert well.count() == 1 and well.holes().count() == 1
    assert (tap.sized(um(sky130.nwell_ntap)) - well).is_empty()
    assert (tap - region(gen, sky130, "nsdm")).is_empty()
    assert region(gen, sky130, "psdm").is_empty()
    hole = well.holes().bbox()
    assert min(hole.width(), hole.height()) >= um(sky130.nwell_space)
    licons = region(gen, sky130, "licon1")
    assert (licons - tap).is_empty() and licons.count() > 20
    assert gen.ports == ["vdd"] and [pin.net for pin in gen.canvas.pins] == ["vdd"]


def test_nring_cell_holds_both_rings_apart(sky130):
    gen = CELLS["nfet_u4_nring"](sky130, "nfet_u4_nring", {})
    assert gen.ports == ["d", "g", "s", "b", "vdd"]
    tap = region(gen, sky130, "tap")
    rings = loops(tap)
    assert len(rings) == tap.count() == 2
    well = region(gen, sky130, "nwell")
    ptap = tap - well
    assert len(loops(ptap)) == 1
    assert (ptap.sized(um(sky130.ptap_nwell)) & well).is_empty()
    assert (region(gen, sky130, "diff") - ptap.holes()).is_empty()
    assert all(device.b == "b" for device in gen.devices)


def test_deep_nwell_encloses_the_isolated_well(sky130):
    gen = deep_nwell(sky130, device=DEVICE)
    assert gen.ports == ["d", "g", "s", "pwell", "nring", "vss"]
    dnwell = region(gen, sky130, "dnwell")
    assert dnwell.count() == 1
    well = region(gen, sky130, "nwell")
    tap = region(gen, sky130, "tap")
    assert len(loops(tap)) == tap.count() == 3

    # the p-well's tap ring and the device inside the dnwell, clear of the n-well
    inside = tap & dnwell.sized(-um(sky130.dnwell_nwell_hole))
    assert len(loops(inside)) == 1
    assert (inside & well).is_empty()
    assert (region(gen, sky130, "diff") - inside.holes()).is_empty()

    # the n-well ring astride the dnwell edge
    band = dnwell.sized(um(sky130.nwell_dnwell)) - dnwell.sized(-um(sky130.dnwell_nwell_hole))
    assert (band - well).is_empty()
    assert (dnwell.sized(-um(sky130.dnwell_nwell_hole)) & well).is_empty()
    assert len(loops(tap & well)) == 1

    # the substrate tie outside
    assert len(loops(tap - dnwell.sized(um(sky130.nwell_dnwell)))) == 1


def test_deep_nwell_bulk_is_pwell(sky130):
    gen = deep_nwell(sky130, device=DEVICE)
    assert len(gen.devices) == 4 and all(device.b == "pwell" for device in gen.devices)
    text = gen.subckt()
    assert text.startswith(f".subckt {gen.name} d g s pwell nring vss\n")
    assert text.count(" pwell sky130_fd_pr__nfet_01v8_lvt") == 4
    assert " b " not in text


def test_deep_nwell_without_substrate_tie(sky130):
    gen = deep_nwell(sky130, device=DEVICE, substrate=None)
    assert gen.ports == ["d", "g", "s", "pwell", "nring"]
    assert region(gen, sky130, "tap").count() == 2


def test_deep_nwell_size_at_its_least(sky130):
    least = region(deep_nwell(sky130, device=DEVICE), sky130, "dnwell").bbox()
    width, height = least.width() / 1000, least.height() / 1000
    grown = deep_nwell(sky130, device=DEVICE, size=(width + 1.005, height))
    box = region(grown, sky130, "dnwell").bbox()
    assert (box.width(), box.height()) == (least.width() + 1005, least.height())
    with pytest.raises(ParameterError, match="nwell.6"):
        deep_nwell(sky130, device=DEVICE, size=(width - 0.005, height))
    with pytest.raises(ParameterError, match="nwell.6"):
        deep_nwell(sky130, device=DEVICE, size=(width, height - 0.005))


@pytest.mark.parametrize("params,words", [
    (dict(box=None), ["nwell_ring", "box must be a Box"]),
    (dict(box=Box(0, 0, 3, 0)), ["no area"]),
    (dict(box=Box(0, 0, 3, 3), width=0.335), ["width = 0.335", "licon.1"]),
    (dict(box=Box(0, 0, 3, 3), net="v dd"), ["net must be a plain net name"]),
    (dict(box=Box(0, 0, 3, 3), net=5), ["net must be a plain net name"]),
    (dict(box=Box(0, 0, 3, 3), well=0.245), ["well = 0.245", "difftap.10", "nwell.1"]),
    (dict(box=Box(0, 0, 1.765, 3)), ["hole", "nwell.2a"]),
    (dict(box=Box(0, 0, 3, 3), nett="vdd"), ["unknown parameter nett"]),
])
def test_bad_nwell_ring_parameters(sky130, params, words):
    with pytest.raises(ParameterError) as error:
        nwell_ring(sky130, **params)
    for word in words:
        assert word in str(error.value)


def test_nwell_ring_hole_at_its_least(sky130):
    gen = nwell_ring(sky130, box=Box(0, 0, 1.77, 3))
    hole = region(gen, sky130, "nwell").holes().bbox()
    assert hole.width() == um(sky130.nwell_space)


@pytest.mark.parametrize("params,words", [
    (dict(size=(2.5, 2.5)), ["size 2.5 x 2.5", "dnwell.1"]),
    (dict(size=(8, 6)), ["size 8 x 6", "nwell.6", "difftap.11"]),
    (dict(size="big"), ["size must be the dnwell's (width, height)"]),
    (dict(size=(30, -1)), ["size height = -1", "positive"]),
    (dict(substrate="pwell"), ["substrate must be a plain net name"]),
    (dict(substrate="v ss"), ["substrate must be a plain net name"]),
    (dict(device=dict(w=0.3)), ["w = 0.3", "difftap.2"]),
    (dict(device="nfet"), ["device must be a dict"]),
    (dict(ring="vdd"), ["unknown parameter ring"]),
])
def test_bad_deep_nwell_parameters(sky130, params, words):
    with pytest.raises(ParameterError) as error:
        deep_nwell(sky130, **params)
    for word in words:
        assert word in str(error.value)
