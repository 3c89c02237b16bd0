import klayout.db as db
import pytest

from resin.cells.abba_pair import abba_pair
from resin.cells.common import ParameterError


def region(gen, tech, name, purpose="drawing"):
    layout = gen.canvas.layout
    index = layout.layer(*tech.layer(name, purpose))
    return db.Region(gen.canvas.cell.begin_shapes_rec(index))


def net_metal(gen, tech, net):
    """met1 and met2 reached from the net's pin through vias, as two regions."""
    metal = {name: region(gen, tech, name).merged() for name in ("met1", "met2")}
    vias = region(gen, tech, "via")
    pin = next(p for p in gen.canvas.pins if p.net == net)
    seed = db.Region(db.Box(*(round(v * 1000) for v in (pin.box.x1, pin.box.y1,
                                                           pin.box.x2, pin.box.y2))))
    found = {name: db.Region() for name in metal}
    found[pin.layer] = metal[pin.layer].interacting(seed)
    while True:
        size = sum(r.count() for r in found.values())
        joined = vias.interacting(found["met1"]) + vias.interacting(found["met2"])
        for name in metal:
            found[name] = (found[name] + metal[name].interacting(joined)).merged()
        if sum(r.count() for r in found.values()) == size:
            return found


def drawn_gates(gen, tech):
    return (region(gen, tech, "poly") & region(gen, tech, "diff")).merged()


@pytest.fixture(scope="module")
def pair(sky130):
    return abba_pair(sky130, w=1.0, l=0.5, fingers=2, dummies=1, contacts=3)


def test_netlist_is_abba(pair):
    assert pair.subckt().startswith(f".subckt {pair.name} da db ga gb s b\n")
    active = [d for d in pair.devices if d.name.startswith("M")]
    assert [d.d for d in active] == ["da"] * 2 + ["db"] * 4 + ["da"] * 2
    assert all(d.g == {"da": "ga", "db": "gb"}[d.d] and d.s == "s" for d in active)
    dummies = [d for d in pair.devices if d.name.startswith("D")]
    assert [d.name for d in dummies] == ["DL1", "DR1"]
    assert all(d.d == d.g == d.s == "s" for d in dummies)


def test_drawn_gates_in_abba_order(sky130, pair):
    gates = sorted(drawn_gates(pair, sky130).each(), key=lambda g: g.bbox().left)
    assert len(gates) == 8 + 2
    buses = {net: net_metal(pair, sky130, net) for net in ("ga", "gb")}
    straps = region(pair, sky130, "poly").merged()
    owner = []
    for gate in gates:
        strap = straps.interacting(db.Region(gate))
        licons = region(pair, sky130, "licon1").interacting(strap)
        pads = region(pair, sky130, "li1").interacting(licons)
        nets = [net for net, found in buses.items()
                if not found["met1"].interacting(region(pair, sky130, "mcon").interacting(pads)).is_empty()]
        owner.append(nets[0] if len(nets) == 1 else "dummy")
    assert owner == ["dummy", "ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga", "dummy"]


@pytest.mark.parametrize("a,b", [("da", "db"), ("ga", "gb")])
def test_equal_wire_on_each_terminal(sky130, pair, a, b):
    wire_a, wire_b = net_metal(pair, sky130, a), net_metal(pair, sky130, b)
    for layer in ("met1", "met2"):
        assert wire_a[layer].area() > 0
        assert wire_a[layer].area() == wire_b[layer].area()
    # the two nets stay apart
    assert (wire_a["met1"] & wire_b["met1"]).is_empty()
    assert (wire_a["met2"] & wire_b["met2"]).is_empty()


def test_drain_wire_covers_every_drain_column(sky130, pair):
    strips = net_metal(pair, sky130, "da")["met1"]
    assert strips.count() == 2
    assert net_metal(pair, sky130, "db")["met1"].count() == 2


def test_drawing_is_mirror_symmetric(sky130, pair):
    centre = region(pair, sky130, "diff").bbox().center().x
    flip = db.Trans(db.Trans.M90, 2 * centre, 0)
    for layer in ("diff", "poly", "licon1", "li1", "mcon", "met1", "via", "met2"):
        shapes = region(pair, sky130, layer).merged()
        assert (shapes ^ shapes.transformed(flip)).is_empty(), layer


def test_pfet_pair_has_its_well(sky130):
    gen = abba_pair(sky130, polarity="p", l=0.35)
    well = region(gen, sky130, "nwell").merged()
    assert well.count() == 1
    assert (region(gen, sky130, "diff") - well).is_empty()
    assert "sky130_fd_pr__pfet_01v8_lvt" in gen.subckt()


@pytest.mark.parametrize("params,words", [
    (dict(polarity="np"), ["polarity must be 'n' or 'p'"]),
    (dict(polarity=None), ["polarity must be 'n' or 'p'", "None"]),
    (dict(fingers=1), ["fingers = 1", "even"]),
    (dict(fingers=0), ["fingers = 0", "at least 1"]),
    (dict(l=0.1), ["l = 0.1", "0.15"]),
    (dict(w=0.3), ["w = 0.3", "difftap.2"]),
    (dict(dummies=1.5), ["dummies must be a whole number"]),
    (dict(ratio=2), ["unknown parameter ratio"]),
    (dict(polarity="p", fingers=10), ["um long", "LU.3"]),
])
def test_bad_parameters(sky130, params, words):
    with pytest.raises(ParameterError) as error:
        abba_pair(sky130, **params)
    for word in words:
        assert word in str(error.value)
