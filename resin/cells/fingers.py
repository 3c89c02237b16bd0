"""Multi-finger MOS row with dummies, shared by the unit, mirror and pair generators.

Gates run vertically over one diffusion strip. Every source and drain column
is contacted over the whole finger width and carried on its own met1 strip up
to a met2 strap, drain straps first and the source strap above them. The
active gates join either in one poly bar below the strip, contacted to a met1
gate bar, or in one poly strap per unit, each dropped in met1 across every
met2 gate bus. Each dummy gate is tied to the diffusion column beside it,
which carries the same net as the outer active column, so every dummy is off
with drain, gate and source on one net.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from resin.cells.common import Device, ParameterError, check_params, need_count, need_number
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


@dataclass
class Row:
    """The net of every diffusion column and gate of a row, left to right."""

    columns: list
    gates: list            # None for a dummy
    drains: list           # drain straps, bottom to top
    source: str = "s"
    units: list = field(default_factory=list)   # (first, last) gate of each separately strapped unit
    buses: list = field(default_factory=list)   # gate buses, top to bottom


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


MODELS = {"n": ("sky130_fd_pr__nfet_01v8_lvt", "nmos_l"),
          "p": ("sky130_fd_pr__pfet_01v8_lvt", "pmos_l")}


def plan_units(generator: str, tech, defaults: dict, params: dict) -> tuple[FingerPlan, dict]:
    """Plan a row of units of an even finger count, of either polarity."""
    p = check_params(generator, params, defaults)
    polarity = p["polarity"]
    if polarity not in MODELS:
        raise ParameterError(f"{generator}: polarity must be 'n' or 'p', got {polarity!r}")
    model, length_rule = MODELS[polarity]
    unit = {key: p[key] for key in ("w", "l", "fingers", "dummies", "contacts")}
    plan = plan_fingers(generator, polarity, model, length_rule, tech, unit, {})
    if plan.fingers % 2:
        raise ParameterError(
            f"{generator}: fingers = {plan.fingers} must be even, so every unit starts "
            f"and ends on the shared source")
    return plan, p


def _column_nets(fingers: int, dummies: int) -> list[str]:
    active = ["s" if k % 2 == 0 else "d" for k in range(fingers + 1)]
    return [active[0]] * dummies + active + [active[-1]] * dummies


def unit_row(plan: FingerPlan) -> Row:
    gates = [None] * plan.dummies + ["g"] * plan.fingers + [None] * plan.dummies
    return Row(_column_nets(plan.fingers, plan.dummies), gates, ["d"])


def unit_order_row(order: list[str], fingers: int, dummies: int, source: str = "s",
                   gate_of=None) -> Row:
    """A row of units of an even finger count, each S D S ... S around its own drain.

    order names each unit's drain net; gate_of maps a drain net to its gate net,
    and with it every unit gets its own gate strap."""
    columns = [source]
    gates = []
    units = []
    for drain in order:
        first = dummies + len(gates)
        for k in range(fingers):
            columns.append(drain if k % 2 == 0 else source)
            gates.append(gate_of[drain] if gate_of else "g")
        units.append((first, dummies + len(gates) - 1))
    columns = [source] * dummies + columns + [source] * dummies
    gates = [None] * dummies + gates + [None] * dummies
    drains = sorted(set(order))
    if gate_of is None:
        return Row(columns, gates, drains, source)
    buses = [gate_of[d] for d in drains]
    return Row(columns, gates, drains, source, units, buses)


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


def _gate_pad(canvas: Canvas, cuts: list[float], cut: Box) -> Box:
    """li1, mcons and a met1 bar over a row of poly licons."""
    t = canvas.tech
    c = t.licon
    li_x1 = cuts[0] - t.li_licon_end
    li_x2 = cuts[-1] + c + t.li_licon_end
    if (li_x2 - li_x1) * c < t.li_area:
        grow = snap_up((t.li_area / c - (li_x2 - li_x1)) / 2 + 0.005)
        li_x1, li_x2 = li_x1 - grow, li_x2 + grow
    canvas.box("li1", Box(li_x1, cut.y1, li_x2, cut.y2))
    mcons = cut_positions(li_x1, li_x2, t.mcon, t.mcon_space)
    for x in mcons:
        canvas.box("mcon", Box(x, cut.y1, x + t.mcon, cut.y2))
    m1_x1 = mcons[0] - t.m1_mcon_end
    m1_x2 = mcons[-1] + t.mcon + t.m1_mcon_end
    m1_h = c + 2 * t.m1_mcon
    if (m1_x2 - m1_x1) * m1_h < t.m1_area:
        grow = snap_up((t.m1_area / m1_h - (m1_x2 - m1_x1)) / 2 + 0.005)
        m1_x1, m1_x2 = m1_x1 - grow, m1_x2 + grow
    return canvas.box("met1", Box(m1_x1, cut.y1 - t.m1_mcon, m1_x2, cut.y2 + t.m1_mcon))


def draw_fingers(canvas: Canvas, plan: FingerPlan) -> tuple[list[Device], Box]:
    return draw_row(canvas, plan, unit_row(plan))


def draw_row(canvas: Canvas, plan: FingerPlan, row: Row) -> tuple[list[Device], Box]:
    t = canvas.tech
    w, l = plan.w, plan.l
    gates = len(row.gates)
    c = t.licon
    active = [i for i, net in enumerate(row.gates) if net is not None]
    first, last = active[0], active[-1]
    dummies = first
    if len(row.columns) != gates + 1 or gates - 1 - last != dummies \
            or len(active) != last - first + 1:
        raise ValueError(f"row of {gates} gates with dummies only at its ends, "
                         f"and one more column, was expected: {row}")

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
    nets = row.columns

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

    # straps, drains first and the source above them
    strap_height = plan.strap_vias * t.via + (plan.strap_vias - 1) * t.via_space + 2 * t.m2_via
    strap_y = {}
    y = snap_up(max(pad_cut.y2 + t.poly_licon_end, li_hi) + t.m2_space)
    for net in row.drains + [row.source]:
        strap_y[net] = y
        y = y + strap_height + t.m2_space

    def strap_vias(net: str) -> list[float]:
        y0 = strap_y[net]
        return cut_positions(y0 + t.m2_via, y0 + strap_height - t.m2_via, t.via, t.via_space)

    # Carry every drain strip up to the top drain strap, so each drain net has
    # the same met1 whichever strap its vias land on.
    via_span = {net: [] for net in strap_y}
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
        via_y = strap_vias(net)
        via_x = cut_positions(x - via_strip / 2 + t.m1_via, x + via_strip / 2 - t.m1_via,
                              t.via, t.via_space)
        reach = strap_vias(row.drains[-1] if net in row.drains else net)
        strip_top = reach[-1] + t.via + t.m1_via_end
        canvas.box("met1", Box(x - via_strip / 2, strip_bottom, x + via_strip / 2, strip_top))
        for y in via_y:
            for vx in via_x:
                canvas.box("via", Box(vx, y, vx + t.via, y + t.via))
        via_span[net] += [via_x[0], via_x[-1] + t.via]

    drain_span = [x for net in row.drains for x in via_span[net]]
    for net in row.drains + [row.source]:
        y0 = strap_y[net]
        span = drain_span if net in row.drains else via_span[net]
        strap = canvas.box("met2", Box(min(span) - t.m2_via_end, y0,
                                       max(span) + t.m2_via_end, y0 + strap_height))
        canvas.pin(net, "met2", strap)

    # gates
    for i, x in enumerate(gate_x):
        is_active = first <= i <= last
        y1 = gate_cut.y1 - t.poly_licon_end if is_active else -t.gate_endcap
        y2 = w + t.gate_endcap if is_active else pad_cut.y2 + t.poly_licon_end
        canvas.box("poly", Box(x, y1, x + l, y2))

    if not row.units:
        # gate bar
        cuts = _poly_bar(canvas, gate_x[first], gate_x[last] + l, gate_cut)
        gate_bar = _gate_pad(canvas, cuts, gate_cut)
        canvas.pin(row.gates[first], "met1", gate_bar)
    else:
        _unit_gate_straps(canvas, row, gate_x, l, gate_cut)

    # dummy pads, one bar a side, tied to the outer column
    if dummies:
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
    for k, i in enumerate(active):
        left, right = nets[i], nets[i + 1]
        drain, source = (right, left) if left == row.source else (left, right)
        devices.append(Device(f"M{k + 1}", plan.model, drain, row.gates[i], source, "b", w, l))
    for k in range(dummies):
        for side, net in (("L", nets[0]), ("R", nets[-1])):
            devices.append(Device(f"D{side}{k + 1}", plan.model, net, net, net, "b", w, l))
    return devices, diff


def _unit_gate_straps(canvas: Canvas, row: Row, gate_x: list[float], l: float,
                      gate_cut: Box) -> None:
    """One poly strap per unit, each with the same met1 drop across every gate bus."""
    t = canvas.tech
    c = t.licon
    via_strip = t.via + 2 * t.m1_via
    bus_height = t.via + 2 * t.m2_via
    pads, all_cuts = [], []
    for a, b in row.units:
        x1, x2 = gate_x[a], gate_x[b] + l
        canvas.box("poly", Box(x1, gate_cut.y1 - t.poly_licon_end, x2, gate_cut.y2 + t.poly_licon_end))
        cuts = cut_positions(x1 + t.poly_licon, x2 - t.poly_licon, c, t.licon_space)
        for x in cuts:
            canvas.box("licon1", Box(x, gate_cut.y1, x + c, gate_cut.y2))
        pads.append(((x1 + x2) / 2, _gate_pad(canvas, cuts, gate_cut)))
        all_cuts += cuts
    canvas.box("npc", Box(min(all_cuts) - t.npc_licon, gate_cut.y1 - t.npc_licon,
                          max(all_cuts) + c + t.npc_licon, gate_cut.y2 + t.npc_licon))

    # gate buses under the pads
    top = min(pad.y1 for _, pad in pads)
    bus_y = {net: top - k * (bus_height + t.m2_space) - bus_height
             for k, net in enumerate(row.buses)}
    stub_bottom = min(bus_y.values()) + t.m2_via - t.m1_via_end
    for (xc, pad), (a, _) in zip(pads, row.units):
        canvas.box("met1", Box(xc - via_strip / 2, stub_bottom, xc + via_strip / 2, pad.y2))
        y = bus_y[row.gates[a]] + t.m2_via
        canvas.box("via", Box(xc - t.via / 2, y, xc + t.via / 2, y + t.via))
    x1 = min(xc for xc, _ in pads) - t.via / 2 - t.m2_via_end
    x2 = max(xc for xc, _ in pads) + t.via / 2 + t.m2_via_end
    for net, y in bus_y.items():
        bus = canvas.box("met2", Box(x1, y, x2, y + bus_height))
        canvas.pin(net, "met2", bus)

