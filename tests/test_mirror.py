import klayout.db as db
import pytest

from resin.cells.common import ParameterError
from resin.cells.mirror import mirror, unit_order


def region(gen, tech, name, purpose="drawing"):
    layout = gen.canvas.layout
    index = layout.layer(*tech.layer(name, purpose))
    return db.Region(gen.canvas.cell.begin_shapes_rec(index))


def active(gen):
    return [d for d in gen.devices if d.g == "g"]


def pin_box(gen, net):
    box = next(p.box for p in gen.canvas.pins if p.net == net)
    return db.Box(*(round(v * 1000) for v in (box.x1, box.y1, box.x2, box.y2)))


@pytest.mark.parametrize("ratio,units,expected", [
    (4, 1, "BBABB"), (2, 1, "BAB"), (1, 2, "BAAB"), (3, 2, "BBABBABB"), (4, 2, "BBABBBBABB"),
])
def test_reference_units_sit_in_the_middle(ratio, units, expected):
    order = "".join("A" if net == "da" else "B" for net in unit_order(ratio, units))
    assert order == expected


@pytest.mark.parametrize("ratio", range(1, 9))
@pytest.mark.parametrize("units", range(1, 5))
def test_every_order_is_symmetric(ratio, units):
    if ratio % 2 and units % 2:
        with pytest.raises(ParameterError, match="symmetric"):
            unit_order(ratio, units)
        return
    order = unit_order(ratio, units)
    assert order == order[::-1]
    assert order.count("da") == units and order.count("db") == ratio * units


def test_netlist_follows_the_order(sky130):
    gen = mirror(sky130, ratio=4, units=1, fingers=2, dummies=1)
    assert gen.subckt().startswith(f".subckt {gen.name} da db g s b\n")
    assert [d.d for d in active(gen)] == ["db"] * 4 + ["da"] * 2 + ["db"] * 4
    assert all(d.s == "s" and d.b == "b" for d in active(gen))
    dummies = [d for d in gen.devices if d.g != "g"]
    assert [d.name for d in dummies] == ["DL1", "DR1"]
    assert all(d.d == d.g == d.s == "s" for d in dummies)
    assert "m=" not in gen.subckt()


def test_drawn_reference_is_in_the_middle(sky130):
    gen = mirror(sky130, ratio=4, units=1, fingers=2, dummies=1)
    diff = region(gen, sky130, "diff").merged()
    centre = diff.bbox().center().x
    vias = region(gen, sky130, "via")
    on_da = [v.bbox().center().x for v in vias.interacting(db.Region(pin_box(gen, "da"))).each()]
    on_db = [v.bbox().center().x for v in vias.interacting(db.Region(pin_box(gen, "db"))).each()]
    assert on_da and on_db
    assert sorted(2 * centre - x for x in on_da) == sorted(on_da)
    assert sorted(2 * centre - x for x in on_db) == sorted(on_db)
    assert min(on_db) < min(on_da) and max(on_da) < max(on_db)
    # the reference's one drain column is the middle column of the row
    assert max(abs(x - centre) for x in on_da) < 500


def test_dummies_close_both_ends(sky130):
    gen = mirror(sky130, ratio=2, units=2, fingers=2, dummies=2)
    diff = region(gen, sky130, "diff").merged()
    gates = (region(gen, sky130, "poly") & diff).merged()
    # six units of two fingers, two dummies a side
    assert gates.count() == 12 + 4
    poly = region(gen, sky130, "poly").merged()
    assert poly.count() == 3
    joined = max(poly.each(), key=lambda p: p.area())
    xs = sorted(g.bbox().left for g in gates.each())
    inner = [g for g in gates.each() if db.Region(g).interacting(db.Region(joined)).count()]
    assert len(inner) == 12
    assert min(g.bbox().left for g in inner) == xs[2]
    assert max(g.bbox().left for g in inner) == xs[-3]


def test_pfet_mirror_has_its_well_and_tap(sky130):
    gen = mirror(sky130, polarity="p", l=0.35)
    well = region(gen, sky130, "nwell").merged()
    assert well.count() == 1
    assert (region(gen, sky130, "diff") - well).is_empty()
    assert (region(gen, sky130, "tap") - well).is_empty()
    assert "sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35" in gen.subckt()
    assert {p.net for p in gen.canvas.pins} == {"da", "db", "g", "s", "b"}


@pytest.mark.parametrize("params,words", [
    (dict(ratio=0), ["ratio = 0", "at least 1"]),
    (dict(ratio=-2), ["ratio = -2"]),
    (dict(ratio=2.0), ["ratio must be a whole number"]),
    (dict(units=0), ["units = 0", "at least 1"]),
    (dict(ratio=3, units=1), ["ratio = 3", "units = 1", "symmetric"]),
    (dict(polarity="x"), ["polarity must be 'n' or 'p'", "'x'"]),
    (dict(polarity="P"), ["polarity must be 'n' or 'p'"]),
    (dict(fingers=3), ["fingers = 3", "even"]),
    (dict(fingers=0), ["fingers = 0", "at least 1"]),
    (dict(l=0.14), ["l = 0.14", "0.15"]),
    (dict(polarity="p", l=0.15), ["l = 0.15", "lmin"]),
    (dict(w=0.41), ["w = 0.41", "difftap.2"]),
    (dict(w=1.0003), ["grid"]),
    (dict(dummies=-1), ["dummies = -1"]),
    (dict(contacts=0), ["contacts = 0"]),
    (dict(ration=4), ["unknown parameter ration"]),
    (dict(polarity="p", ratio=6, units=2), ["44.73 um long", "LU.3"]),
])
def test_bad_parameters(sky130, params, words):
    with pytest.raises(ParameterError) as error:
        mirror(sky130, **params)
    for word in words:
        assert word in str(error.value)
