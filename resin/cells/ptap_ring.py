"""Closed p-tap guard ring around a box: tap, li1 and met1, contacted along its length."""

from __future__ import annotations

from resin import tech as kit
from resin.cells.common import Generated, ParameterError, check_params, need_number
from resin.layout import Box, Canvas, cut_positions

DEFAULTS = {"box": None, "net": "vss", "width": 0.34}

# tap beside a licon, across a tap strip or ring
TAP_SIDE = 0.085

# from a ringed unit's drawn edge to the inner edge of its ring
RING_CLEARANCE = 0.55


def _side_cuts(canvas: Canvas, layer: str, side: Box, along_x: bool, size: float,
               space: float, margin: float) -> None:
    if along_x:
        yc = (side.y1 + side.y2) / 2
        for x in cut_positions(side.x1 + margin, side.x2 - margin, size, space):
            canvas.box(layer, Box(x, yc - size / 2, x + size, yc + size / 2))
    else:
        xc = (side.x1 + side.x2) / 2
        for y in cut_positions(side.y1 + margin, side.y2 - margin, size, space):
            canvas.box(layer, Box(xc - size / 2, y, xc + size / 2, y + size))


def ring_params(generator: str, tech, params: dict, defaults: dict) -> tuple[dict, Box, str, float]:
    """The merged parameters, with the box, net and width of a tap ring checked."""
    p = check_params(generator, params, defaults)
    inner = p["box"]
    if not isinstance(inner, Box):
        raise ParameterError(f"{generator}: box must be a Box around which the ring is drawn, got {inner!r}")
    if inner.width <= 0 or inner.height <= 0:
        raise ParameterError(f"{generator}: box {inner} has no area")
    net = p["net"]
    if not isinstance(net, str) or not net.isidentifier():
        raise ParameterError(f"{generator}: net must be a plain net name, got {net!r}")
    width = need_number(generator, "width", p["width"])
    least = tech.licon + 2 * TAP_SIDE
    if width < least:
        raise ParameterError(
            f"{generator}: width = {width} um is below {least:g} um, the licon ({tech.rule('licon')}) "
            f"with {TAP_SIDE} um of tap on each side")
    return p, inner, net, width


def draw_loop(canvas: Canvas, inner: Box, width: float, implant: str, net: str) -> Box:
    """Tap, li1 and met1 in four sides around inner, with their implant; returns the outer edge."""
    t = canvas.tech
    outer = inner.grown(width)
    sides = [
        (Box(outer.x1, outer.y1, outer.x2, inner.y1), True),
        (Box(outer.x1, inner.y2, outer.x2, outer.y2), True),
        (Box(outer.x1, inner.y1, inner.x1, inner.y2), False),
        (Box(inner.x2, inner.y1, outer.x2, inner.y2), False),
    ]
    for side, along_x in sides:
        canvas.box("tap", side)
        canvas.box("li1", side)
        canvas.box("met1", side)
        canvas.box(implant, side.grown(t.implant_diff))
    for side, along_x in sides[:2]:
        _side_cuts(canvas, "licon1", side, True, t.licon, t.licon_space, t.tap_licon_end)
        _side_cuts(canvas, "mcon", side, True, t.mcon, t.mcon_space, t.m1_mcon_end)
    # The end cuts of the upright sides keep their spacing to the cuts of the rows across, which
    # sit width / 2 into the corner.
    for side, along_x in sides[2:]:
        for layer, cut, space in (("licon1", t.licon, t.licon_space), ("mcon", t.mcon, t.mcon_space)):
            margin = max(space / 2, space - (width - cut) / 2)
            _side_cuts(canvas, layer, side, False, cut, space, margin)
    canvas.pin(net, "met1", sides[0][0])
    return outer


def ptap_ring(tech=None, layout=None, name: str | None = None, **params) -> Generated:
    tech = tech or kit.load()
    _, inner, net, width = ring_params("ptap_ring", tech, params, DEFAULTS)
    canvas = Canvas.new(tech, name or f"resin_ptap_ring_{net}", layout)
    draw_loop(canvas, inner, width, "psdm", net)
    return Generated(canvas, [net], [])
