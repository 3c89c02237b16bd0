import pytest

from resin.layout import Box, Canvas, Pin
from resin.route import GroupReport, RouteError, Router, Tap, tolerance, unit_lengths, widest_spread
from resin.route.router import TIE_INTERVAL


def pad(canvas, net, layer, x, y, half=0.25):
    box = canvas.box(layer, Box(x - half, y - half, x + half, y + half))
    canvas.pin(net, layer, box)
    return Pin(net, layer, box)


def router_for(canvas, x2=20.0, y2=12.0):
    return Router(canvas, Box(-4.0, -4.0, x2, y2), origin=(0.0, 0.0))


def node_at(router, layer, x, y):
    grid = router.grid
    return (grid.layers.index(layer), grid.xs.index(round(x * 1000)), grid.ys.index(round(y * 1000)))


def test_two_pin_net_length_is_the_hand_count(sky130):
    canvas = Canvas.new(sky130, "two_pin")
    a = pad(canvas, "a", "met3", 0.8, 0.8)
    b = pad(canvas, "a", "met3", 8.0, 4.0)
    router = router_for(canvas)
    path = router.route("a", a, b)

    # nine steps across and four up, 0.8 um each
    assert path.nodes[0] == node_at(router, "met3", 0.8, 0.8)
    assert path.nodes[-1] == node_at(router, "met3", 8.0, 4.0)
    assert path.length(router.grid) == pytest.approx(13 * 0.8)


def test_net_changes_layers(sky130):
    canvas = Canvas.new(sky130, "layers")
    a = pad(canvas, "a", "met1", 0.8, 0.8)
    b = pad(canvas, "a", "met3", 6.4, 6.4)
    router = router_for(canvas)
    path = router.route("a", a, b)
    assert path.nodes[0][0] == 0 and path.nodes[-1][0] == 2
    assert {l for l, _, _ in path.nodes} == {0, 1, 2}
    router.draw()
    for via in ("via", "via2"):
        index = canvas.layout.layer(*sky130.layer(via))
        assert canvas.cell.shapes(index).size() > 0


def test_blocked_net_detours(sky130):
    canvas = Canvas.new(sky130, "detour")
    a = pad(canvas, "a", "met3", 0.8, 4.0)
    b = pad(canvas, "a", "met3", 12.0, 4.0)
    router = router_for(canvas)
    wall = Box(5.9, -1.0, 6.9, 12.0)
    router.block(wall)
    path = router.route("a", a, b)
    assert path.length(router.grid) > 14 * 0.8
    grid = router.grid
    for _, i, j in path.nodes:
        x, y = grid.xs[i] / 1000, grid.ys[j] / 1000
        assert not (wall.x1 - 0.3 < x < wall.x2 + 0.3 and y > wall.y1 - 0.3)


def test_unroutable_net_names_itself(sky130):
    canvas = Canvas.new(sky130, "closed")
    a = pad(canvas, "inner", "met3", 4.0, 4.0)
    b = pad(canvas, "inner", "met3", 12.0, 4.0)
    router = router_for(canvas)
    for box in (Box(1.5, 1.5, 6.5, 2.0), Box(1.5, 6.0, 6.5, 6.5), Box(1.5, 1.5, 2.0, 6.5), Box(6.0, 1.5, 6.5, 6.5)):
        router.block(box)
    with pytest.raises(RouteError, match="net inner: no path"):
        router.route("inner", a, b)


def reused_canvas(sky130):
    canvas = Canvas.new(sky130, "reuse")
    pins = [pad(canvas, "a", "met3", x, y) for x, y in ((0.8, 0.8), (8.0, 0.8), (8.0, 6.4))]
    return canvas, pins


def test_third_pin_reaches_a_routed_pin_only_with_reuse(sky130):
    canvas, (a, b, c) = reused_canvas(sky130)
    router = router_for(canvas)
    router.route("a", a, b)
    with pytest.raises(RouteError, match="net a: no path"):
        router.route("a", c, b)
    path = router.route("a", c, b, reuse=True)
    assert path.nodes[-1] == node_at(router, "met3", 8.0, 0.8)

    # seven steps down, 0.8 um each
    assert path.length(router.grid) == pytest.approx(7 * 0.8)


def test_tolerance_is_one_percent_or_half_a_micron():
    assert tolerance([100.0, 100.0]) == pytest.approx(1.0)
    assert tolerance([10.0, 10.0]) == pytest.approx(0.5)


@pytest.mark.parametrize("lengths, within", [
    ([99.0, 101.0], True),          # 1.0 um off a 100 um mean, the 1 % limit
    ([98.98, 101.02], False),
    ([10.0, 11.0], True),           # 0.5 um off a 10.5 um mean, the 0.5 um floor
    ([10.0, 11.02], False),
])
def test_matched_group_just_inside_and_outside(lengths, within):
    assert GroupReport("x", lengths).within is within


def test_widest_spread_in_both_orders():
    tight = GroupReport("tight", [50.0, 50.4])
    loose = GroupReport("loose", [50.0, 50.8])
    assert widest_spread([tight, loose]).net == "loose"
    assert widest_spread([loose, tight]).net == "loose"
    assert tight.spread == pytest.approx(0.4) and loose.spread == pytest.approx(0.8)
    with pytest.raises(RouteError):
        widest_spread([])


def group_canvas(sky130):
    canvas = Canvas.new(sky130, "group")
    bar = Pin("s", "met3", Box(4.55, -3.45, 11.65, -2.95))
    ends = [pad(canvas, "s", "met3", x, y) for x, y in ((0.0, 8.0), (16.0, 8.0), (8.0, 4.0))]
    pad(canvas, "vss", "met3", -3.2, -3.2)
    return canvas, bar, ends


def test_matched_group_reaches_every_terminal_at_one_length(sky130):
    canvas, bar, ends = group_canvas(sky130)
    router = router_for(canvas, 20.0, 12.0)
    report = router.route_group("s", bar, ends)
    assert len(report.lengths) == 3
    assert report.within
    assert report.spread <= report.tolerance


def test_unmatchable_group_names_its_net(sky130):
    canvas = Canvas.new(sky130, "one_row")
    bar = Pin("s", "met3", Box(3.75, -0.25, 4.85, 0.25))
    near = pad(canvas, "s", "met3", 0.0, 0.0)
    far = pad(canvas, "s", "met3", 16.0, 0.0)
    # One row of tracks leaves room only for a fold back on another layer, which then
    # bars the far terminal.
    router = Router(canvas, Box(-0.4, -0.4, 16.4, 0.4), origin=(0.0, 0.0))
    with pytest.raises(RouteError, match="net s: (cannot reach its 2 terminals|no path from its pin)"):
        router.route_group("s", bar, [near, far])


def test_shield_on_both_sides(sky130):
    canvas = Canvas.new(sky130, "shield")
    a = pad(canvas, "a", "met3", 0.0, 4.0)
    b = pad(canvas, "a", "met3", 12.0, 4.0)
    pad(canvas, "vss", "met3", 0.0, 0.0)
    router = router_for(canvas)
    path = router.route("a", a, b, shielded=True)
    inner = [n for n in path.nodes[2:-2] if n[0] == 2]
    assert inner
    for l, i, j in inner:
        assert router.occupied[(l, i, j + 1)] == "vss"
        assert router.occupied[(l, i, j - 1)] == "vss"
    assert router.tie_shields() >= 1
    router.draw()


def test_shield_needs_vss_metal(sky130):
    canvas = Canvas.new(sky130, "no_vss")
    a = pad(canvas, "a", "met3", 0.0, 4.0)
    b = pad(canvas, "a", "met3", 12.0, 4.0)
    router = router_for(canvas)
    router.route("a", a, b, shielded=True)
    with pytest.raises(RouteError, match="net vss: the shields have no vss metal"):
        router.tie_shields()


@pytest.mark.parametrize("terminals, message", [
    ([], "needs a list of terminal pins"),
    (None, "needs a list of terminal pins"),
    (["b1p"], "terminal 0 is not a pin"),
    ([Pin("s", "met3", Box(1.0, 1.0, 1.0, 2.0))], "terminal 0 has an empty or unreadable box"),
    ([Pin("other", "met3", Box(0.0, 0.0, 0.5, 0.5))], "terminal 0 belongs to net other"),
])
def test_missing_or_garbled_pin_list(sky130, terminals, message):
    canvas, bar, _ = group_canvas(sky130)
    router = router_for(canvas)
    with pytest.raises(RouteError, match=f"net s: .*{message}"):
        router.route_group("s", bar, terminals)


def test_pin_off_the_routing_layers(sky130):
    canvas = Canvas.new(sky130, "met4_pin")
    a = pad(canvas, "a", "met3", 0.0, 0.0)
    with pytest.raises(RouteError, match="net a: pin on met4"):
        router_for(canvas).route("a", a, Pin("a", "met4", Box(4.0, 4.0, 5.0, 5.0)))


def met4_strip(canvas, box):
    canvas.box("met4", box)


def test_route_crosses_under_met4_only_straight_across(sky130):
    canvas = Canvas.new(sky130, "crossing")
    a = pad(canvas, "a", "met3", 4.0, 0.0)
    b = pad(canvas, "a", "met3", 4.0, 8.0)
    met4_strip(canvas, Box(-4.0, 3.7, 20.0, 4.3))
    router = router_for(canvas)
    router.cross_only("met4", 0.5)
    path = router.route("a", a, b)
    grid = router.grid
    under = [n for n in path.nodes if 2.6 < grid.ys[n[2]] / 1000 < 5.4]
    assert under
    assert {grid.layers[n[0]] for n in under} == {"met2"}
    assert len({n[1] for n in under}) == 1


def test_route_cannot_run_along_under_met4(sky130):
    canvas = Canvas.new(sky130, "along")
    a = pad(canvas, "a", "met1", 0.0, 4.0)
    b = pad(canvas, "a", "met1", 12.0, 4.0)
    met4_strip(canvas, Box(2.0, 2.0, 10.0, 6.0))
    router = router_for(canvas)
    router.cross_only("met4", 0.5)
    # walls above and below leave only the way along under the strip
    router.block(Box(2.0, -4.0, 10.0, 1.0))
    router.block(Box(2.0, 7.0, 10.0, 12.0))
    with pytest.raises(RouteError, match="net a: no path"):
        router.route("a", a, b)
    router.crossing.clear()
    assert router.route("a", a, b).length(router.grid) == pytest.approx(12.0)


def shielded_run(sky130, length, rails=(), name="run"):
    """A straight met3 net at y 4 um between shield rows at 3.2 and 4.8 um, each row ending on
    met3 vss pads, and met1 vss pads or rails under the rows at the given x spans."""
    canvas = Canvas.new(sky130, name)
    a = pad(canvas, "a", "met3", 0.0, 4.0)
    b = pad(canvas, "a", "met3", length, 4.0)
    for y in (3.2, 4.8):
        pad(canvas, "vss", "met3", 0.8, y)
        pad(canvas, "vss", "met3", length - 0.8, y)
        for x1, x2 in rails:
            box = canvas.box("met1", Box(x1 - 0.16, y - 0.16, x2 + 0.16, y + 0.16))
            canvas.pin("vss", "met1", box)
    router = router_for(canvas, length + 4.0)
    router.route("a", a, b, shielded=True)
    router.tie_shields()
    return router


def tie_gaps(router, y):
    """Greatest distance along the shield row at y from a point of it that meets vss, either
    on met3 at the row ends or through a via down to a vss node."""
    grid = router.grid
    j = grid.ys.index(round(y * 1000))
    row = sorted(i for (l, i, jj), net in router.occupied.items() if net == "vss" and l == 2 and jj == j)
    tied = [i for i in row if grid.touches("vss", (2, i, j)) or router.occupied.get((1, i, j)) == "vss"]
    assert tied
    return max(min(abs(grid.xs[i] - grid.xs[k]) for k in tied) for i in row) / 1000


def test_shield_tied_at_its_ends_needs_no_tie_within_the_interval(sky130):
    # Rows from 0.8 to 20.8 um put their two middle nodes 9.6 um from the nearer end, the last
    # step of the 0.8 um grid within 10 um. One step longer puts the middle 10.4 um away.
    router = shielded_run(sky130, 21.6)
    assert router.ties_along == 0
    assert router.untied == []
    assert tie_gaps(router, 4.8) == pytest.approx(9.6)
    assert "within 9.60 um of vss" in router.shield_report()


def test_shield_just_past_the_interval_is_reported_without_vss_in_reach(sky130):
    router = shielded_run(sky130, 22.4)
    assert router.ties_along == 0
    assert sorted(length for _, length in router.untied) == pytest.approx([10.4, 10.4])
    assert "no vss metal within reach at met3 11.2 4.8 um, 10.40 um from vss" in router.shield_report()


def test_shield_just_past_the_interval_is_tied_down_to_vss(sky130):
    router = shielded_run(sky130, 22.4, rails=[(10.4, 12.0)])
    assert router.ties_along == 2
    assert router.untied == []
    for y in (3.2, 4.8):
        assert tie_gaps(router, y) <= TIE_INTERVAL / 2


def test_long_shield_is_tied_at_the_interval(sky130):
    router = shielded_run(sky130, 64.0, rails=[(0.8, 63.2)], name="long")
    assert router.untied == []
    for y in (3.2, 4.8):
        assert tie_gaps(router, y) <= TIE_INTERVAL / 2
    # 62.4 um rows need at least three ties each
    assert router.ties_along >= 6


def test_unit_lengths_take_the_nearer_branch_in_either_order():
    left, right = (4.0, 0.0, 10.0), (4.0, 16.0, 12.0)
    taps = [Tap("u0", 4.0, 2.0, 1.5), Tap("u1", 4.0, 12.0, 1.5), Tap("u2", 4.0, 8.0, 0.0)]
    # 10 + 2 + 1.5, then 12 + 4 + 1.5 from the right, then 10 + 8 against 12 + 8
    expected = {"u0": 13.5, "u1": 17.5, "u2": 18.0}
    assert unit_lengths([left, right], taps) == pytest.approx(expected)
    assert unit_lengths([right, left], taps) == pytest.approx(expected)


@pytest.mark.parametrize("ends, taps, message", [
    ([], [Tap("u0", 4.0, 2.0, 1.0)], "at least one branch end"),
    ([(4.0, 0.0, 10.0)], [], "at least one branch end"),
    ([(4.0, 0.0, 10.0)], [Tap("u0", 4.02, 2.0, 1.0)], "unit u0: no branch lands on its line at 4.02"),
    ([(4.0, 0.0, 10.0)], [Tap("u0", 4.0, 2.0, -0.1)], "unit u0: negative link"),
])
def test_unit_lengths_refuse_missing_or_garbled_input(ends, taps, message):
    with pytest.raises(RouteError, match=message):
        unit_lengths(ends, taps)


def test_unit_lengths_on_a_routed_line_match_the_hand_count(sky130):
    canvas = Canvas.new(sky130, "line")
    line = canvas.box("met3", Box(0.0, 7.75, 16.0, 8.25))
    canvas.pin("s", "met3", Box(0.0, 7.75, 0.5, 8.25))
    bar = Pin("s", "met3", Box(-0.25, -0.25, 0.25, 0.25))
    router = router_for(canvas)
    report = router.route_group("s", bar, [Pin("s", "met3", Box(0.0, 7.75, 0.5, 8.25))])
    path = report.paths[0]
    end = router.grid.centre(path.nodes[-1][1], path.nodes[-1][2])
    # ten steps of 0.8 um straight up from the bar to the line's left end at x 0
    assert end == (0, 8000)
    assert path.length(router.grid) == pytest.approx(8.0)
    ends = [((line.y1 + line.y2) / 2, end[0] / 1000, path.length(router.grid))]
    lengths = unit_lengths(ends, [Tap("near", 8.0, 4.0, 0.6), Tap("far", 8.0, 12.0, 0.6)])
    # 8 + 4 + 0.6 and 8 + 12 + 0.6
    assert lengths == pytest.approx({"near": 12.6, "far": 20.6})
    spread = GroupReport("s", list(lengths.values()))
    assert spread.spread == pytest.approx(8.0) and not spread.within
