"""Multi-finger MOS array with dummies, shared by the nfet and pfet units.

Gates run vertically over one diffusion strip. Every source and drain column
is contacted over the whole finger width and carried on its own met1 strip up
to a met2 strap, drain strap first and source strap above it. The active gates
join in a poly bar below the strip, contacted to a met1 gate bar. Each dummy
gate is tied to the diffusion column beside it, which carries the same net as
the outer active column, so every dummy is off with drain, gate and source on
one net.
"""

from __future__ import annotations

from dataclasses import dataclass

from resin.cells.common import Device, check_params, need_count, need_number
from resin.layout import Box, Canvas, cut_positions, snap_up


@dataclass
class FingerPlan:
    polarity: str          # "n" or "p"
    model: str
    w: float
    l: float
    fingers: int
    dummies: int
    strap_vias: int = 2
    contact_columns: int = 1


def plan_fingers(generator: str, polarity: str, model: str, length_rule: str,
                 tech, defaults: dict, params: dict) -> FingerPlan:
    p = check_params(generator, params, defaults)
    return FingerPlan(
        polarity=polarity, model=model,
        w=need_number(generator, "w", p["w"], tech.rule("gate_width")),
        l=need_number(generator, "l", p["l"], tech.rule(length_rule)),
        fingers=need_count(generator, "fingers", p["fingers"], 1),
        dummies=need_count(generator, "dummies", p["dummies"], 0),
        contact_columns=need_count(generator, "contacts", p["contacts"], 1))


def _column_nets(fingers: int, dummies: int) -> list[str]:
    active = ["s" if k % 2 == 0 else "d" for k in range(fingers + 1)]
    return [active[0]] * dummies + active + [active[-1]] * dummies


def _poly_bar(canvas: Canvas, x1: float, x2: float, cut: Box) -> list[float]:
    """Poly bar joining gates from x1 to x2, with a row of licons at the height of cut."""
    t = canvas.tech
    c = t.licon
    x1, x2 = x1 - t.poly_licon, x2 + t.poly_licon
    if x2 - x1 < c + 2 * t.poly_licon:
        grow = snap_up((c + 2 * t.poly_licon - (x2 - x1)) / 2)
        x1, x2 = x1 - grow, x2 + grow
    canvas.box("poly", Box(x1, cut.y1 - t.poly_licon_end, x2, cut.y2 + t.poly_licon_end))
    cuts = cut_positions(x1 + t.poly_licon, x2 - t.poly_licon, c, t.licon_space)
    for x in cuts:
        canvas.box("licon1", Box(x, cut.y1, x + c, cut.y2))
    canvas.box("npc", Box(cuts[0] - t.npc_licon, cut.y1 - t.npc_licon,
                          cuts[-1] + c + t.npc_licon, cut.y2 + t.npc_licon))
    return cuts


def draw_fingers(canvas: Canvas, plan: FingerPlan) -> tuple[list[Device], Box]:
    t = canvas.tech
    w, l = plan.w, plan.l
    gates = plan.fingers + 2 * plan.dummies
    c = t.licon

    # column and gate pitch
    k = plan.contact_columns
    li_w = k * c + (k - 1) * t.licon_space
    via_strip = max(t.via + 2 * t.m1_via, li_w)
    sd = max(li_w + 2 * t.licon_gate, via_strip + t.m1_space - l, li_w + t.li_space - l)
    sd = snap_up(sd)
    end = snap_up(max(t.diff_past_gate, t.diff_licon + li_w + t.licon_gate))
    pitch = l + sd
    gate_x = [end + i * pitch for i in range(gates)]
    length = gate_x[-1] + l + end

    col_x = [end - t.licon_gate - li_w / 2]
    col_x += [gate_x[j - 1] + l + sd / 2 for j in range(1, gates)]
    col_x += [gate_x[-1] + l + t.licon_gate + li_w / 2]
    nets = _column_nets(plan.fingers, plan.dummies)

    # diffusion, implant, threshold adjust
    diff = canvas.box("diff", Box(0, 0, length, w))
    implant = "nsdm" if plan.polarity == "n" else "psdm"
    canvas.box(implant, diff.grown(t.implant_diff))
    canvas.box("lvtn", diff.grown(t.lvtn_gate))

    # diffusion contacts
    licon_y = cut_positions(t.diff_licon_end, w - t.diff_licon_end, c, t.licon_space)
    li_lo = licon_y[0] - t.li_licon_end
    li_hi = licon_y[-1] + c + t.li_licon_end
    short = t.li_area / t.li_width - (li_hi - li_lo)
    if short > 0:
        li_lo, li_hi = li_lo - snap_up(short / 2), li_hi + snap_up(short / 2)
    mcon_y = cut_positions(li_lo, li_hi, t.mcon, t.mcon_space)
    strip_bottom = mcon_y[0] - t.m1_mcon_end

    # gate contact stack below the strip
    polycon_space = t.polycon_diff if plan.polarity == "n" else t.polycon_pdiff
    gate_top = min(strip_bottom - t.m1_space - t.m1_mcon, -polycon_space)
    gate_cut = Box(0, gate_top - c, 0, gate_top)

    # dummy gate pads above the strip
    pad_bottom = max(w + polycon_space, li_hi + t.li_space)
    pad_cut = Box(0, pad_bottom, 0, pad_bottom + c)

    # straps
    strap_height = plan.strap_vias * t.via + (plan.strap_vias - 1) * t.via_space + 2 * t.m2_via
    drain_strap_y = snap_up(max(pad_cut.y2 + t.poly_licon_end, li_hi) + t.m2_space)
    source_strap_y = drain_strap_y + strap_height + t.m2_space
    strap_y = {"d": drain_strap_y, "s": source_strap_y}

    via_span = {"d": [], "s": []}
    for j, x in enumerate(col_x):
        net = nets[j]
        licon_x = cut_positions(x - li_w / 2, x + li_w / 2, c, t.licon_space)
        for y in licon_y:
            for lx in licon_x:
                canvas.box("licon1", Box(lx, y, lx + c, y + c))
        canvas.box("li1", Box(x - li_w / 2, li_lo, x + li_w / 2, li_hi))
        mcon_x = cut_positions(x - li_w / 2, x + li_w / 2, t.mcon, t.mcon_space)
        for y in mcon_y:
            for mx in mcon_x:
                canvas.box("mcon", Box(mx, y, mx + t.mcon, y + t.mcon))
        y0 = strap_y[net]
        via_y = cut_positions(y0 + t.m2_via, y0 + strap_height - t.m2_via, t.via, t.via_space)
        via_x = cut_positions(x - via_strip / 2 + t.m1_via, x + via_strip / 2 - t.m1_via,
                              t.via, t.via_space)
        strip_top = via_y[-1] + t.via + t.m1_via_end
        canvas.box("met1", Box(x - via_strip / 2, strip_bottom, x + via_strip / 2, strip_top))
        for y in via_y:
            for vx in via_x:
                canvas.box("via", Box(vx, y, vx + t.via, y + t.via))
        via_span[net] += [via_x[0], via_x[-1] + t.via]

    for net in ("d", "s"):
        y0 = strap_y[net]
        strap = canvas.box("met2", Box(min(via_span[net]) - t.m2_via_end, y0,
                                       max(via_span[net]) + t.m2_via_end, y0 + strap_height))
        canvas.pin(net, "met2", strap)

    # gates
    first = plan.dummies
    last = plan.dummies + plan.fingers - 1
    for i, x in enumerate(gate_x):
        active = first <= i <= last
        y1 = gate_cut.y1 - t.poly_licon_end if active else -t.gate_endcap
        y2 = w + t.gate_endcap if active else pad_cut.y2 + t.poly_licon_end
        canvas.box("poly", Box(x, y1, x + l, y2))

    # gate bar
    cuts = _poly_bar(canvas, gate_x[first], gate_x[last] + l, gate_cut)
    li_x1 = cuts[0] - t.li_licon_end
    li_x2 = cuts[-1] + c + t.li_licon_end
    if (li_x2 - li_x1) * c < t.li_area:
        grow = snap_up((t.li_area / c - (li_x2 - li_x1)) / 2 + 0.005)
        li_x1, li_x2 = li_x1 - grow, li_x2 + grow
    canvas.box("li1", Box(li_x1, gate_cut.y1, li_x2, gate_cut.y2))
    mcons = cut_positions(li_x1, li_x2, t.mcon, t.mcon_space)
    for x in mcons:
        canvas.box("mcon", Box(x, gate_cut.y1, x + t.mcon, gate_cut.y2))
    m1_x1 = mcons[0] - t.m1_mcon_end
    m1_x2 = mcons[-1] + t.mcon + t.m1_mcon_end
    m1_h = c + 2 * t.m1_mcon
    if (m1_x2 - m1_x1) * m1_h < t.m1_area:
        grow = snap_up((t.m1_area / m1_h - (m1_x2 - m1_x1)) / 2 + 0.005)
        m1_x1, m1_x2 = m1_x1 - grow, m1_x2 + grow
    gate_bar = canvas.box("met1", Box(m1_x1, gate_cut.y1 - t.m1_mcon,
                                      m1_x2, gate_cut.y2 + t.m1_mcon))
    canvas.pin("g", "met1", gate_bar)

    # dummy pads, one bar a side, tied to the outer column
    if plan.dummies:
        sides = ((range(0, first), 0), (range(last + 1, gates), gates))
        for dummy_range, outer in sides:
            xs = [gate_x[i] for i in dummy_range]
            pcuts = _poly_bar(canvas, xs[0], xs[-1] + l, pad_cut)
            ox = col_x[outer]
            lx1 = min(ox - li_w / 2, pcuts[0] - t.li_licon_end)
            lx2 = max(ox + li_w / 2, pcuts[-1] + c + t.li_licon_end)
            canvas.box("li1", Box(lx1, pad_cut.y1, lx2, pad_cut.y2))
            canvas.box("li1", Box(ox - li_w / 2, li_lo, ox + li_w / 2, pad_cut.y2))

    # devices, finger by finger
    devices = []
    for k in range(plan.fingers):
        left, right = nets[first + k], nets[first + k + 1]
        drain, source = (left, right) if left == "d" else (right, left)
        devices.append(Device(f"M{k + 1}", plan.model, drain, "g", source, "b", w, l))
    for k in range(plan.dummies):
        for side, net in (("L", nets[0]), ("R", nets[-1])):
            devices.append(Device(f"D{side}{k + 1}", plan.model, net, net, net, "b", w, l))
    return devices, diff
