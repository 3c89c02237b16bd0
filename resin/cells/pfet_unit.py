"""pfet_01v8_lvt unit in its own n-well with an n-tap strip, dummies on each side."""

from __future__ import annotations

from resin import tech as kit
from resin.cells.common import Generated, size_tag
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


def well_and_tap(canvas: Canvas, diff: Box) -> None:
    """n-tap strip left of the drawn row, labelled b, and the n-well over both."""
    t = canvas.tech
    drawn = canvas.bbox()

    # n-tap strip over the device's height
    c = t.licon
    tap_width = c + 2 * TAP_SIDE
    x2 = -TAP_GAP
    x1 = x2 - tap_width
    tap = canvas.box("tap", Box(x1, drawn.y1, x2, drawn.y2))
    canvas.box("nsdm", Box(x1 - t.implant_diff, tap.y1 - t.implant_diff,
                           x2 + TAP_GAP / 2, tap.y2 + t.implant_diff))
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
    canvas.box("psdm", Box(x2 + TAP_GAP / 2, diff.y1 - t.implant_diff, diff.x1, diff.y2 + t.implant_diff))

    # n-well over diffusion and tap
    well = Box(x1 - t.nwell_ntap, min(tap.y1 - t.nwell_ntap, diff.y1 - t.nwell_pdiff),
               diff.x2 + t.nwell_pdiff, max(tap.y2 + t.nwell_ntap, diff.y2 + t.nwell_pdiff))
    canvas.box("nwell", well)
