"""pfet_01v8_lvt unit in its own n-well with an n-tap strip, dummies on each side."""

from __future__ import annotations

from resin import tech as kit
from resin.cells.common import Generated, ParameterError, size_tag
from resin.cells.fingers import FingerPlan, draw_fingers, plan_fingers
from resin.cells.ptap_ring import TAP_SIDE
from resin.layout import Box, Canvas, cut_positions

MODEL = "sky130_fd_pr__pfet_01v8_lvt"
DEFAULTS = {"w": 1.0, "l": 0.35, "fingers": 2, "dummies": 1, "contacts": 1}
PORTS = ["d", "g", "s", "b"]
TAP_GAP = 0.4


def plan(tech, params: dict) -> FingerPlan:
    return plan_fingers("pfet_unit", "p", MODEL, "pmos_l", tech, DEFAULTS, params)


def cell_name(p: FingerPlan) -> str:
    return f"resin_pfet_w{size_tag(p.w)}_l{size_tag(p.l)}_f{p.fingers}_d{p.dummies}_c{p.contact_columns}"


def pfet_unit(tech=None, layout=None, **params) -> Generated:
    tech = tech or kit.load()
    p = plan(tech, params)
    canvas = Canvas.new(tech, cell_name(p), layout)
    devices, diff = draw_fingers(canvas, p)
    well_and_tap(canvas, diff)
    return Generated(canvas, list(PORTS), devices)


def well_and_tap(canvas: Canvas, diff: Box, both_ends: bool = False, generator: str = "pfet_unit") -> None:
    """n-tap strip left of the drawn row, or at both its ends, on b, and the n-well over all."""
    t = canvas.tech
    drawn = canvas.bbox()
    if both_ends and diff.width / 2 + TAP_GAP > t.ntap_reach:
        raise ParameterError(
            f"{generator}: the row is {diff.width:.2f} um long, so its middle lies "
            f"{diff.width / 2 + TAP_GAP:.2f} um from the n-taps at its ends ({t.rule('ntap_reach')}); "
            f"use fewer or shorter fingers")
    c = t.licon
    tap_width = c + 2 * TAP_SIDE
    strips = [(-TAP_GAP - tap_width, -TAP_GAP)]
    if both_ends:
        strips.append((diff.x2 + TAP_GAP, diff.x2 + TAP_GAP + tap_width))

    for x1, x2 in strips:
        left = x2 < diff.x1

        # n-tap strip over the device's height
        tap = canvas.box("tap", Box(x1, drawn.y1, x2, drawn.y2))
        implant_x1 = x1 - t.implant_diff if left else x1 - TAP_GAP / 2
        implant_x2 = x2 + TAP_GAP / 2 if left else x2 + t.implant_diff
        canvas.box("nsdm", Box(implant_x1, tap.y1 - t.implant_diff, implant_x2, tap.y2 + t.implant_diff))
        xc = (x1 + x2) / 2
        for y in cut_positions(tap.y1 + t.tap_licon_end, tap.y2 - t.tap_licon_end, c, t.licon_space):
            canvas.box("licon1", Box(xc - c / 2, y, xc + c / 2, y + c))
        li = canvas.box("li1", Box(xc - c / 2, tap.y1 + t.tap_licon_end - t.li_licon_end,
                                   xc + c / 2, tap.y2 - t.tap_licon_end + t.li_licon_end))
        mcons = cut_positions(li.y1, li.y2, t.mcon, t.mcon_space)
        for y in mcons:
            canvas.box("mcon", Box(xc - t.mcon / 2, y, xc + t.mcon / 2, y + t.mcon))
        strip = t.via + 2 * t.m1_via
        bulk = canvas.box("met1", Box(xc - strip / 2, mcons[0] - t.m1_mcon_end,
                                      xc + strip / 2, mcons[-1] + t.mcon + t.m1_mcon_end))
        canvas.pin("b", "met1", bulk)

        # the diffusion's implant meets the tap's halfway across the gap
        if left:
            canvas.box("psdm", Box(x2 + TAP_GAP / 2, diff.y1 - t.implant_diff,
                                   diff.x1, diff.y2 + t.implant_diff))
        else:
            canvas.box("psdm", Box(diff.x2, diff.y1 - t.implant_diff,
                                   x1 - TAP_GAP / 2, diff.y2 + t.implant_diff))

    # n-well over diffusion and taps
    x1, x2 = strips[0][0], strips[-1][1]
    right = x2 + t.nwell_ntap if both_ends else diff.x2 + t.nwell_pdiff
    well = Box(x1 - t.nwell_ntap, min(drawn.y1 - t.nwell_ntap, diff.y1 - t.nwell_pdiff),
               right, max(drawn.y2 + t.nwell_ntap, diff.y2 + t.nwell_pdiff))
    canvas.box("nwell", well)
