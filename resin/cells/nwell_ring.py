"""Closed n-tap guard ring in its own n-well around a box, tied to one net."""

from __future__ import annotations

from resin import tech as kit
from resin.cells.common import Generated, ParameterError, need_number
from resin.cells.ptap_ring import draw_loop, ring_params
from resin.layout import Box, Canvas, snap_up

DEFAULTS = {"box": None, "net": "vdd", "width": 0.34, "well": None}


def least_well(tech, width: float) -> float:
    """The n-well's least enclosure of a ring of this width, both sides alike."""
    return max(tech.nwell_ntap, snap_up((tech.nwell_width - width) / 2))


def nwell_ring(tech=None, layout=None, name: str | None = None, **params) -> Generated:
    tech = tech or kit.load()
    t = tech
    p, inner, net, width = ring_params("nwell_ring", tech, params, DEFAULTS)
    floor = least_well(t, width)
    well = floor if p["well"] is None else need_number("nwell_ring", "well", p["well"])
    if well < floor - 1e-9:
        raise ParameterError(
            f"nwell_ring: well = {well} um is below {floor:g} um, the n-well's enclosure of the "
            f"tap ({t.rule('nwell_ntap')}) and its width over the ring ({t.rule('nwell_width')})")
    hole = inner.grown(-well)
    if min(hole.width, hole.height) < t.nwell_space - 1e-9:
        raise ParameterError(
            f"nwell_ring: box {inner} leaves a hole of {hole.width:g} x {hole.height:g} um in the "
            f"n-well, below {t.rule('nwell_space')}")

    canvas = Canvas.new(tech, name or f"resin_nwell_ring_{net}", layout)
    outer = draw_loop(canvas, inner, width, "nsdm", net)

    # n-well band around the loop
    edge = outer.grown(well)
    canvas.box("nwell", Box(edge.x1, edge.y1, edge.x2, hole.y1))
    canvas.box("nwell", Box(edge.x1, hole.y2, edge.x2, edge.y2))
    canvas.box("nwell", Box(edge.x1, hole.y1, hole.x1, hole.y2))
    canvas.box("nwell", Box(hole.x2, hole.y1, edge.x2, hole.y2))
    return Generated(canvas, [net], [])
