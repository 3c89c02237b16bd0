from types import SimpleNamespace

import pytest

from resin.cells import mim_array as mim
from resin.cells import routed_array as routed
from resin.cells.common import ParameterError
from resin.cells.shield_demo import shield_demo
from resin.checks.centroid import find_arrays
from resin.route import GroupReport, Path, RouteError
from resin.route.router import TIE_INTERVAL


@pytest.fixture(scope="module", params=["mim_b1c1_routed", "mim_dac_routed"])
def cell(request, sky130):
    params = routed.B1C1_ROUTED if request.param == "mim_b1c1_routed" else routed.DAC_ROUTED
    return routed.routed_array(sky130, name=request.param, **params)


def test_every_group_is_matched(cell):
    generated, router = cell
    plates = {d.bottom for d in generated.devices} - {"vss"}
    assert {report.net for report in router.reports} == plates
    for report in router.reports:
        assert report.within, report.line()
        assert report.shielded


def test_each_summing_net_has_one_pin_on_the_bottom_edge(cell):
    generated, router = cell
    bottom = generated.canvas.bbox().y1
    for report in router.reports:
        pins = [pin for pin in generated.canvas.pins if pin.net == report.net]
        assert len(pins) == 1
        assert pins[0].layer == "met3"
        assert pins[0].box.y1 == pytest.approx(bottom)


def test_ports_and_netlist_keep_the_array(cell, sky130):
    generated, _ = cell
    assert generated.ports[-1] == "vss"
    assert all(d.top != "vss" or d.bottom == "vss" for d in generated.devices)
    assert " m=" not in generated.subckt()


def test_centroids_stay_on_the_centre(cell, sky130):
    generated, _ = cell
    from resin.library import label_ports
    label_ports(generated.canvas)
    found = find_arrays(generated.canvas.layout, generated.canvas.cell, sky130)
    assert len(found.arrays) == 1 and not found.problems
    array = found.arrays[0]
    assert not array.problems
    assert all(group.passed for group in array.groups), [(g.name, g.error, g.problems) for g in array.groups]


def test_shields_sit_on_vss(cell):
    _, router = cell
    shields = [node for node, net in router.occupied.items() if net == "vss"]
    assert shields
    assert all(path.net in {r.net for r in router.reports} | {"vss"} for path in router.paths)


def test_demo_route_runs_on_met2_and_met3_with_its_shield(sky130):
    generated, router, path = shield_demo(sky130, name="demo")
    layers = {router.grid.layers[node[0]] for node in path.nodes}
    assert layers == {"met2", "met3"}
    assert path.length(router.grid) > 40
    assert path.shielded
    assert sum(1 for net in router.occupied.values() if net == "vss") > 2 * len(path.nodes) - 8


def test_routed_array_refuses_bad_parameters(sky130):
    with pytest.raises(ParameterError, match="sides names the line ends"):
        routed.routed_array(sky130, name="bad", array=mim.DAC, sides=("top",))
    with pytest.raises(ParameterError, match="keep_off names the routing layers"):
        routed.routed_array(sky130, name="bad", array=mim.DAC, keep_off=("met4",))
    with pytest.raises(ParameterError, match="order must list the plate nets"):
        routed.routed_array(sky130, name="bad", array=mim.DAC, order=["sump"])
    with pytest.raises(ParameterError, match="feed is lines .* or units"):
        routed.routed_array(sky130, name="bad", array=mim.DAC, feed="centre")


def test_dac_with_a_branch_to_every_unit_matches_each_unit(sky130):
    generated, router = routed.routed_array(sky130, name="dac_units", **routed.DAC_UNITS)
    assert [len(units.lengths) for units in router.units] == [8, 8]
    for units, report in zip(router.units, router.reports):
        assert units.within, units.lengths
        # each unit's way is its branch and less than half a pitch down its link
        assert all(0 <= u - b < 0.4 for u, b in zip(sorted(units.lengths), sorted(report.lengths)))
    assert " m=" not in generated.subckt()


def test_shields_are_tied_along_the_way(cell, sky130):
    _, router = cell
    assert router.untied == []
    assert router.ties_along > 0
    assert max(router.shield_distances().values()) <= TIE_INTERVAL / 2 * 1000


def test_demo_shield_is_tied_along_the_way(sky130):
    _, router, _ = shield_demo(sky130, name="demo_ties")
    assert router.untied == []
    assert max(router.shield_distances().values()) <= TIE_INTERVAL / 2 * 1000


def test_every_unit_has_a_length_from_its_pin(cell):
    generated, router = cell
    counts = {}
    for device in generated.devices:
        if device.bottom != "vss":
            counts[device.bottom] = counts.get(device.bottom, 0) + 1
    assert {units.net: len(units.lengths) for units in router.units} == counts
    for units, report in zip(router.units, router.reports):
        assert min(units.lengths) > min(report.lengths)


class UnitGrid:
    """Nodes 1 um apart, so that a path's length is its count of steps."""

    def centre(self, i, j):
        return i * 1000, j * 1000


def unit_router(*paths):
    report = GroupReport("sump", [p.length(UnitGrid()) for p in paths], paths=list(paths))
    return SimpleNamespace(grid=UnitGrid(), reports=[report])


def test_unit_fed_by_its_own_branch_counts_from_the_tab():
    # a row 0 unit whose link runs from its tab at 3 um up to the line's place at 5 um
    unit = mim.Unit("dacp", 0, 0, 0, "sump", "dacp0", x=0.0, y=0.0)
    straight = Path("sump", [(0, 0, j) for j in range(4)])
    reports = routed.unit_reports([(unit, 5.0, 2.0)], unit_router(straight), along=False)
    assert reports[0].lengths == pytest.approx([3.0])
    # with a line at 3 um the branch lands on the line, and the link adds its 2 um
    assert routed.unit_reports([(unit, 3.0, 2.0)], unit_router(straight))[0].lengths == pytest.approx([5.0])


@pytest.mark.parametrize("paths, count", [
    ([Path("sump", [(0, 1, j) for j in range(4)])], 0),
    ([Path("sump", [(0, 0, j) for j in range(4)]), Path("sump", [(0, 1, 0), (0, 1, 1), (0, 1, 2), (0, 1, 3), (0, 0, 3)])], 2),
])
def test_unit_without_exactly_one_branch_fails(paths, count):
    unit = mim.Unit("dacp", 0, 0, 0, "sump", "dacp0", x=0.0, y=0.0)
    with pytest.raises(RouteError, match=f"unit dacp_0: {count} branches land on its link"):
        routed.unit_reports([(unit, 5.0, 2.0)], unit_router(*paths), along=False)
