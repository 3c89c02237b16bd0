"""The whole sampling block: the routed arrays, the two input bootstraps with their dummies,
the sum-side switches with their driver, and the clock inverters.

Floorplan, west to east: mim_dac_routed, mim_b1c1_routed in the centre, a column for the
xp and xn feeds and the cross-coupled dummies, and the two bootstraps stacked on the east
edge. Under the arrays' pin bars stand the sum-side switch banks, with sum_driver east of the
b1/c1 bank and the clock inverters at the south-east corner. Every connection between the
pieces on met1 to met3 is laid by resin/route, the summing nets between vss shields; xp rises
to the array's met4 and xn to met5, each through one via stack at its bootstrap's out bus;
the DAC drives leave on met4 to the north and, from the lower row, on met5 over a met4 vss
plate to the south. Every port is labelled at the block's edge in the top cell.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from resin.blocks.bootstrap import bootstrap as draw_bootstrap
from resin.blocks.sum_driver import sum_driver as draw_sum_driver
from resin.blocks.driver import Drawn, Part, Plan, Slot, draw
from resin.cells import routed_array as routed
from resin.cells.common import ParameterError, need_number
from resin.layout import Box, Canvas, Pin, snap
from resin.route import Router
from resin.route.grid import Rect
from resin.tech import TRACK_PITCH

# floorplan, um
DEFAULTS = {
    "array_gap": 4.0,       # between the DAC and the b1/c1 array
    "column": 16.0,         # feed column between the b1/c1 array and the bootstraps
    "stack_gap": 2.0,       # between the two bootstraps
    "bar_room": 7.0,        # from the arrays' pin bars down to the switch banks
    "edge": 4.0,            # routing room along every edge of the block
    "sum_units": 5,         # 2 um fingers in each sum-side switch
    "dummy_fingers": 6,     # 2 um fingers in each cross-coupled dummy
}

SUMMING_B = ("b1p", "c1p", "b1n", "c1n")
SUMMING_D = ("sump", "sumn")
TAB = 1.6               # met2 tab from a cell's port end out to its router pad


@dataclass
class Placed:
    """A cell placed in the block: its drawing, the offset and mirror, and its outline there."""

    name: str
    drawn: object
    dx: float
    dy: float
    mirror: str
    box: Box
    nets: dict = field(default_factory=dict)    # cell port: block net


@dataclass
class Block:
    canvas: Canvas
    placed: dict
    router: Router
    outline: Box
    ports: dict = field(default_factory=dict)   # block port: labelled box
    routes: dict = field(default_factory=dict)  # net: um of routed wire
    strip_tie: Pin = None                       # where the DAC's met4 vss plate comes down
    origin: tuple = (0.0, 0.0)                  # a node of the block's router grid


def bank_plan(name: str, nets: tuple, units: int) -> Plan:
    """One sum-side switch for each net, drains up to the bar side and across the row, sources
    and gates down to the vcm and sum_gate buses."""
    row = []
    for k, net in enumerate(nets):
        row.append(Part(f"Msum_{net}", "n", 2.0, 0.15, units, d=net, g="sum_gate", s="vcm",
                        body="vss", down=("vcm",)))
        last = (("ring_low", "vss"),) if k == len(nets) - 1 else ()
        row.append(Slot((("trunk", net),) + last))
    upper = [tuple(nets)]
    lower = [("vss",), ("sum_gate",), ("vcm",), tuple(nets)]
    ports = {"sum_gate": ("east", "lower"), "vcm": ("west", "lower"), "vss": ("west", "lower")}
    return Plan(name, row, upper, lower, ports, (), 0, through=("sum_gate", "vcm"))


def dummy_plan(name: str, device: str, drain: str, source: str, fingers: int) -> Plan:
    """A cross-coupled dummy switch, always off, drawn as the main switch's finger row."""
    row = [Part(device, "n", 2.0, 0.15, fingers, d=drain, g="vss", s=source, body="vss"),
           Slot((("ring_low", "vss"),))]
    # The source bus stands a free track above the drain bus, and both buses end on the east
    # side, so that the dummy's own wiring couples its source into the plate about as much as
    # the input switch's wiring does. On adjacent tracks the two buses ran side by side across
    # the fingers and the dummies outweighed the switches by 0.39 fF on the extracted block.
    upper = [(drain,), (), (source,)]
    lower = [("vss",)]
    ports = {drain: ("east", "upper"), source: ("east", "upper"), "vss": ("east", "lower")}
    return Plan(name, row, upper, lower, ports, (), 0)


def clocks_plan(name: str) -> Plan:
    """The four clock inverters: phi1 to phi1_b to phi1_d, and phi1e to phi1e_b to phi1e_d."""
    stages = (("Minv1", "phi1", "phi1_b"), ("Minv2", "phi1_b", "phi1_d"),
              ("Minv3", "phi1e", "phi1e_b"), ("Minv4", "phi1e_b", "phi1e_d"))
    row = [Slot((("ring", "vss"),))]
    row += [Part(f"{dev}_p", "p", 4.0, 0.35, 1, d=out, g=inp, s="vdd", body="vdd") for dev, inp, out in stages]
    row.append(Slot((("trunk", "phi1_b"), ("trunk", "phi1e_b"))))
    row += [Part(f"{dev}_n", "n", 2.0, 0.15, 1, d=out, g=inp, s="vss", body="vss") for dev, inp, out in stages]
    upper = [("vdd",), ("vss",), ("phi1_b",), ("phi1_d",), ("phi1e_b",), ("phi1e_d",)]
    lower = [("phi1",), ("phi1_b",), ("phi1e",), ("phi1e_b",)]
    ports = {"phi1": ("west", "lower"), "phi1e": ("west", "lower"), "vdd": ("east", "upper"),
             "vss": ("east", "upper"), "phi1_b": ("east", "upper"), "phi1_d": ("east", "upper"),
             "phi1e_b": ("west", "upper"), "phi1e_d": ("west", "upper")}
    return Plan(name, row, upper, lower, ports, (), 0)


# ---------------------------------------------------------------------------------------------
# placing

def _params(params: dict) -> dict:
    unknown = set(params) - set(DEFAULTS)
    if unknown:
        raise ParameterError(f"sampler: unknown floorplan parameter {', '.join(sorted(unknown))}; "
                             f"it takes {', '.join(DEFAULTS)}")
    p = {**DEFAULTS, **params}
    for key in ("array_gap", "column", "stack_gap", "bar_room", "edge"):
        p[key] = need_number("sampler", key, p[key], minimum=0.0)
    if p["array_gap"] < 2.0:
        raise ParameterError(f"sampler: array_gap = {p['array_gap']:g} um leaves no room for the "
                             f"vss spines between the arrays (at least 2 um)")
    if p["column"] < 14.0:
        raise ParameterError(f"sampler: column = {p['column']:g} um is too narrow for the dummies "
                             f"and the input routes (at least 14 um)")
    if p["bar_room"] < 5.0:
        raise ParameterError(f"sampler: bar_room = {p['bar_room']:g} um leaves no room for the "
                             f"shielded summing routes (at least 5 um)")
    for key in ("sum_units", "dummy_fingers"):
        value = p[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ParameterError(f"sampler: {key} must be a whole number of fingers, got {value!r}")
    return p


def _transform(box: Box, dx: float, dy: float, mirror: str) -> Box:
    sx = -1 if "x" in mirror else 1
    sy = -1 if "y" in mirror else 1
    xs = sorted((sx * box.x1 + dx, sx * box.x2 + dx))
    ys = sorted((sy * box.y1 + dy, sy * box.y2 + dy))
    return Box(xs[0], ys[0], xs[1], ys[1])


def _on_grid(value: float, origin: float, up: bool = True) -> float:
    steps = (value - origin) / TRACK_PITCH
    steps = math.ceil(round(steps, 6)) if up else math.floor(round(steps, 6))
    return origin + steps * TRACK_PITCH


def _place(top: Canvas, name: str, drawn, dx: float, dy: float, mirror: str = "", nets=None) -> Placed:
    canvas = drawn.canvas
    dx, dy = snap(dx), snap(dy)
    if isinstance(drawn, Drawn):
        # a driver-drawn cell's pins are its devices' own terminals; the block reads its buses
        canvas.pins = []
    top.place(canvas, dx, dy, mirror)
    box = _transform(canvas.bbox(), dx, dy, mirror)
    return Placed(name, drawn, dx, dy, mirror, box, dict(nets or {}))


def port_ends(placed: Placed) -> dict:
    """Each port of a driver-drawn cell: (block net, end box of its bus in the block, outward
    direction -1 or +1 along x)."""
    drawn, plan = placed.drawn, placed.drawn.plan
    found = {}
    for net, (side, channel) in plan.ports.items():
        bus = drawn.buses[(channel, net)]
        end = Box(bus.x1, bus.y1, bus.x1 + 0.8, bus.y2) if side == "west" else Box(bus.x2 - 0.8, bus.y1, bus.x2, bus.y2)
        direction = -1 if side == "west" else 1
        if "x" in placed.mirror:
            direction = -direction
        found[net] = (placed.nets.get(net, net), _transform(end, placed.dx, placed.dy, placed.mirror), direction)
    return found


def _stack(top: Canvas, x: float, y: float, upto: str) -> None:
    """A via stack from met2 at (x, y) up to met4 or met5, each level landed."""
    t = top.tech

    def square(layer, side):
        top.box(layer, Box(x - side / 2, y - side / 2, x + side / 2, y + side / 2))

    square("met2", 0.4)
    square("via2", t.via2)
    square("met3", 0.5)
    square("via3", t.via3)
    square("met4", 0.5 if upto == "met4" else t.via4 + 2 * t.m4_via4)
    if upto == "met5":
        square("via4", t.via4)
        square("met5", t.m5_width)


def _tab(top: Canvas, net: str, end: Box, direction: int, ox: float, reach: float = 1.0) -> Pin:
    """A met2 tab from a port's bus end out to the next router column at least reach beyond it;
    the bus lies on a router row, so the tab's end is a router pin."""
    y = (end.y1 + end.y2) / 2
    edge = end.x2 if direction > 0 else end.x1
    gx = _on_grid(edge + direction * reach, ox, up=direction > 0)
    top.box("met2", Box(min(edge, gx) - 0.2 * (direction < 0), y - 0.2, max(edge, gx) + 0.2 * (direction > 0), y + 0.2))
    return Pin(net, "met2", Box(gx - 0.2, y - 0.2, gx + 0.2, y + 0.2))


def _rail(canvas_box: Box, layout, cell, tech, y: float) -> Box:
    """The met1 vss rail that a routed array draws under its pin bars, found on row y."""
    import klayout.db as kdb
    index = layout.layer(*tech.layer("met1"))
    probe = kdb.Region(kdb.Box(round(canvas_box.x1 * 1000), round(y * 1000) - 5,
                               round(canvas_box.x2 * 1000), round(y * 1000) + 5))
    found = [p.bbox() for p in (kdb.Region(cell.begin_shapes_rec(index)) & probe).merged().each()]
    if not found:
        raise ParameterError("sampler: the routed array has no met1 vss rail under its pin bars")
    widest = max(found, key=lambda b: b.width())
    return Box(widest.left / 1000, y - 0.1, widest.right / 1000, y + 0.1)


def sampler(tech, name: str = "sampler", layout=None, **params) -> Block:
    p = _params(params)
    top = Canvas.new(tech, name, layout)
    ly = top.layout
    t = tech

    # the arrays, pin bars on one row
    b1c1, rb = routed.routed_array(tech, ly, name="mim_b1c1_routed", **routed.B1C1_ROUTED)
    dac, rd = routed.routed_array(tech, ly, name="mim_dac_routed", **routed.DAC_ROUTED)
    bars_b = {pin.net: pin.box for pin in b1c1.canvas.pins if pin.layer == "met3" and pin.net in SUMMING_B}
    bars_d = {pin.net: pin.box for pin in dac.canvas.pins if pin.layer == "met3" and pin.net in SUMMING_D}
    gy = bars_b["b1p"].centre[1]
    # The block's router shares the arrays' columns, so that a via it lands on their rails under
    # the bars meets theirs exactly or keeps a pitch away.
    ox = rb.grid.xs[0] / 1000
    B = _place(top, "b1c1", b1c1, 0.0, 0.0)
    dbox = dac.canvas.bbox()
    dx_d = _on_grid(B.box.x1 - p["array_gap"] - dbox.x2 + rd.grid.xs[0] / 1000, ox, up=False) - rd.grid.xs[0] / 1000
    D = _place(top, "dac", dac, dx_d, gy - bars_d["sump"].centre[1])

    # the bootstraps on the east edge, out and in facing the array
    bs = draw_bootstrap(tech, layout=ly)
    bb = bs.canvas.bbox()
    xc = B.box.x2 + p["column"]
    clocks = {"track": "phi1_d", "hold": "phi1_b"}
    dy_p = _on_grid(B.box.y1 - bb.y1, gy)
    P = _place(top, "boot_p", bs, xc + bb.x2, dy_p, "x", {"in": "inp", "out": "xp", "bulk": "well_p", **clocks})
    dy_n = _on_grid(P.box.y2 + p["stack_gap"] - bb.y1, gy)
    N = _place(top, "boot_n", bs, xc + bb.x2, dy_n, "x", {"in": "inn", "out": "xn", "bulk": "well_n", **clocks})

    # switch banks under the bars, the driver east of them, the inverters at the corner
    bank_b = draw(tech, bank_plan("sampler_bank_b1c1", SUMMING_B, p["sum_units"]), ly)
    bank_d = draw(tech, bank_plan("sampler_bank_dac", SUMMING_D, p["sum_units"]), ly)
    kb, kd = bank_b.canvas.bbox(), bank_d.canvas.bbox()
    span_b = (min(b.x1 for b in bars_b.values()) + max(b.x2 for b in bars_b.values())) / 2
    span_d = (min(b.x1 for b in bars_d.values()) + max(b.x2 for b in bars_d.values())) / 2 + D.dx
    dy_k = _on_grid(gy - p["bar_room"] - kb.y2, gy, up=False)
    KB = _place(top, "bank_b1c1", bank_b, span_b - (kb.x1 + kb.x2) / 2, dy_k)
    KD = _place(top, "bank_dac", bank_d, span_d - (kd.x1 + kd.x2) / 2, dy_k)
    sd = draw_sum_driver(tech, layout=ly)
    sb = sd.canvas.bbox()
    SD = _place(top, "sum_driver", sd, KB.box.x2 + 8.0 + sb.x2, _on_grid(KB.box.y2 + sb.y1, gy, up=False), "xy",
                {"in": "vcm", "gate": "sum_gate", "track": "phi1e_d", "hold": "phi1e_b"})
    ck = draw(tech, clocks_plan("sampler_clocks"), ly)
    cb = ck.canvas.bbox()
    CK = _place(top, "clocks", ck, SD.box.x2 + 8.0 - cb.x1, _on_grid(KB.box.y2 - cb.y2, gy, up=False))

    # the cross-coupled dummies in the column, each drain under its plate's feed
    out_p = port_ends(P)["out"][1]
    y_xn = _on_grid(15.5, gy, up=False)
    dums = {}
    for side, plate, source, y_plate in (("p", "xp", "inn", out_p.centre[1]), ("n", "xn", "inp", y_xn)):
        dd = draw(tech, dummy_plan(f"sampler_dummy_{side}", f"Mdummy_{side}", plate, source, p["dummy_fingers"]), ly)
        db_ = dd.canvas.bbox()
        yd = dd.buses[("upper", plate)].centre[1]
        dums[side] = _place(top, f"dummy_{side}", dd, (B.box.x2 + xc) / 2 - (db_.x1 + db_.x2) / 2 + 1.0,
                            y_plate - yd)
    placed = {k.name: k for k in (B, D, P, N, KB, KD, SD, CK, dums["p"], dums["n"])}
    outline = None
    for k in placed.values():
        outline = k.box if outline is None else outline.union(k.box)
    outline = outline.grown(p["edge"])
    outline = Box(_on_grid(outline.x1, ox, up=False), _on_grid(outline.y1, gy, up=False),
                  _on_grid(outline.x2, ox), _on_grid(outline.y2, gy))
    block = Block(top, placed, None, outline, origin=(ox, gy))
    _feeds(top, block, P, N, dums, y_xn, xc)
    _dac_drives(top, block, D)
    _summing_ports(top, block, KB, KD)
    _route(top, block, ox, gy)
    _labels(top, block)
    return block


# inner nets that the benches probe, labelled in the top cell by the names that the flat
# extracted netlist gives them (the schematic's x1/n becomes x1_n)
INNER = {"boot_p": ("xboot_p", ("top", "bottom", "gate")), "boot_n": ("xboot_n", ("top", "bottom", "gate")),
         "sum_driver": ("xdriver", ("top", "bottom"))}
PORTS = ("inp", "inn", "xp", "xn", "b1p", "b1n", "c1p", "c1n", *(f"dacp{k}" for k in range(8)),
         *(f"dacn{k}" for k in range(8)), "sump", "sumn", "vcm", "phi1", "phi1e", "vdd", "vss")


def _labels(top: Canvas, block: Block) -> None:
    missing = [net for net in PORTS if net not in block.ports]
    if missing:
        raise ParameterError(f"sampler: ports {', '.join(missing)} have no labelled end at the block's edge")
    # Router landings on the outline's own rows stand a little past it, so each port is carried
    # out to the drawn edge on its side before it is labelled.
    o = block.outline
    drawn = top.bbox()
    for net in PORTS:
        layer, box = block.ports[net]
        if abs(box.y1 - o.y1) < 1e-6:
            box = Box(box.x1, drawn.y1, box.x2, box.y2)
        elif abs(box.y2 - o.y2) < 1e-6:
            box = Box(box.x1, box.y1, box.x2, drawn.y2)
        elif abs(box.x2 - o.x2) < 1e-6:
            box = Box(box.x1, box.y1, drawn.x2, box.y2)
        elif abs(box.x1 - o.x1) < 1e-6:
            box = Box(drawn.x1, box.y1, box.x2, box.y2)
        else:
            raise ParameterError(f"sampler: port {net} at {box} does not reach the block's edge {o}")
        top.box(layer, box)
        block.ports[net] = (layer, box)
        top.label(net, layer, box)
    for name, (prefix, nets) in INNER.items():
        k = block.placed[name]
        for net in nets:
            bus = k.drawn.buses.get(("upper", net)) or k.drawn.buses[("lower", net)]
            top.text(f"{prefix}_{net}", "met2", _transform(bus, k.dx, k.dy, k.mirror))
    k = block.placed["sum_driver"]
    top.text("sum_gate", "met2", _transform(k.drawn.buses[("lower", "gate")], k.dx, k.dy, k.mirror))
    for name in ("boot_p", "boot_n"):
        k = block.placed[name]
        top.text(k.nets["bulk"], "met2", _transform(k.drawn.buses[("upper", "bulk")], k.dx, k.dy, k.mirror))


def _bus_end(placed: Placed, channel: str, net: str, side: str) -> tuple[Box, int]:
    bus = placed.drawn.buses[(channel, net)]
    end = Box(bus.x1, bus.y1, bus.x1 + 0.8, bus.y2) if side == "west" else Box(bus.x2 - 0.8, bus.y1, bus.x2, bus.y2)
    direction = -1 if side == "west" else 1
    if "x" in placed.mirror:
        direction = -direction
    return _transform(end, placed.dx, placed.dy, placed.mirror), direction


# xp and xn where the array offers them (coordinates of mim_b1c1_routed as the block places it)
XP_COLUMN = (80.955, 81.955)        # the xp joiner's met4 column on the array's east side
XN_END = 70.74                      # east end of the xn line on met4
XN_LINE = (15.29, 15.79)
XN_VIA = (78.5, 15.5)               # via4 between the dummy tabs and the xp column


def _feeds(top: Canvas, block: Block, P: Placed, N: Placed, dums: dict, y_xn: float, xc: float) -> None:
    t = top.tech
    north = block.outline.y2

    # xp: the out bus of boot_p, a met4 feed from the array's xp column, the dummy's drain under it
    end, direction = _bus_end(P, "upper", "out", "east")
    y = end.centre[1]
    xs = end.x1 - 1.0
    top.box("met2", Box(xs - 0.2, y - 0.2, end.x2, y + 0.2))
    _stack(top, xs, y, "met4")
    top.box("met4", Box(XP_COLUMN[0], y - 0.3, xs + 0.25, y + 0.3))
    dend, _ = _bus_end(dums["p"], "upper", "xp", "west")
    _stack(top, dend.centre[0], y, "met4")
    top.box("met4", Box(XP_COLUMN[0], 42.0, XP_COLUMN[1], north))
    block.ports["xp"] = ("met4", Box(XP_COLUMN[0], north - 0.8, XP_COLUMN[1], north))

    # xn: the line carried east to a via4, met5 to the dummy's drain and boot_n's out bus
    top.box("met4", Box(XN_END - 0.3, XN_LINE[0], XN_VIA[0] + 0.59, XN_LINE[1]))
    vx, vy = XN_VIA
    pad = t.via4 / 2 + t.m4_via4
    top.box("met4", Box(vx - pad, vy - pad, vx + pad, vy + pad))
    top.box("via4", Box(vx - t.via4 / 2, vy - t.via4 / 2, vx + t.via4 / 2, vy + t.via4 / 2))
    end, _ = _bus_end(N, "upper", "out", "east")
    yn = end.centre[1]
    xs = end.x1 - 1.2
    top.box("met2", Box(xs - 0.2, yn - 0.2, end.x2, yn + 0.2))
    _stack(top, xs, yn, "met5")
    reach = t.via4 / 2 + t.m5_via4
    low = min(y_xn, vy) - reach
    high = max(max(y_xn, vy) + reach, low + t.m5_width)
    top.box("met5", Box(vx - reach, low, xs + t.m5_width / 2, high))
    top.box("met5", Box(xs - t.m5_width / 2, low, xs + t.m5_width / 2, north))
    dend, _ = _bus_end(dums["n"], "upper", "xn", "west")
    _stack(top, dend.centre[0], y_xn, "met5")
    block.ports["xn"] = ("met5", Box(xs - t.m5_width / 2, north - 1.6, xs + t.m5_width / 2, north))


# DAC drives of the lower row leave on met5, over a met4 plate on vss
VIA_Y = -9.6            # via4 on each lower drive line, in the array's own coordinates
STRIP = 1.3             # reach of the met4 vss plate past the centre of an outer drive line
STRIP_TOP = -11.45      # top of the vss plate, 0.43 um under the drive lines' ends


def _dac_drives(top: Canvas, block: Block, D: Placed) -> list:
    t = top.tech
    north, south = block.outline.y2, block.outline.y1
    lines = []
    for pin in D.drawn.canvas.pins:
        if pin.layer != "met4" or pin.net == "vss":
            continue
        box = _transform(pin.box, D.dx, D.dy, "")
        x = box.centre[0]
        if box.y1 > D.dy:           # upper row: straight up on met4
            top.box("met4", Box(box.x1, box.y1, box.x2, north))
            block.ports[pin.net] = ("met4", Box(box.x1, north - 0.8, box.x2, north))
            continue
        y = D.dy + VIA_Y
        pad = t.via4 / 2 + t.m4_via4
        top.box("met4", Box(x - pad, y - pad, x + pad, y + pad))
        top.box("via4", Box(x - t.via4 / 2, y - t.via4 / 2, x + t.via4 / 2, y + t.via4 / 2))
        half = t.m5_width / 2
        top.box("met5", Box(x - half, south, x + half, y + t.via4 / 2 + t.m5_via4))
        block.ports[pin.net] = ("met5", Box(x - half, south, x + half, south + 1.6))
        lines.append(x)
    if not lines:
        raise ParameterError("sampler: the DAC array offers no lower drive lines")
    # One met4 plate on vss under all of them, tied down to vss at the south edge. Strips under
    # each line alone left the summing metal between them to the lines' fringe, 20 to 85 aF a unit.
    # The plate reaches the south edge, because the summing ports run on under the drive lines
    # to their labels there, and stands 2 um past the outer lines.
    bar_y = south + 2 * TRACK_PITCH
    top.box("met4", Box(min(lines) - STRIP - 2.0, south, max(lines) + STRIP + 2.0, D.dy + STRIP_TOP))
    gx = _on_grid(min(lines) - STRIP + 0.6, block.origin[0])
    _stack(top, gx, bar_y, "met4")
    block.strip_tie = Pin("vss", "met2", Box(gx - 0.2, bar_y - 0.2, gx + 0.2, bar_y + 0.2))
    return lines


def _summing_ports(top: Canvas, block: Block, *banks: Placed) -> None:
    """Each summing net from its bank's lower bus straight down to the south edge on met3."""
    t = top.tech
    south = block.outline.y1
    for bank in banks:
        for net in bank.drawn.plan.lower[-1]:
            bus = _transform(bank.drawn.buses[("lower", net)], bank.dx, bank.dy, bank.mirror)
            # the bus holds only the trunk's via2, so the trunk carries on down from there
            x, y = bus.centre
            top.box("met3", Box(x - 0.2, south, x + 0.2, y + 0.2))
            block.ports[net] = ("met3", Box(x - 0.2, south, x + 0.2, south + 0.8))


def _edge_pin(top: Canvas, block: Block, net: str, side: str, at: float, ox: float, gy: float) -> Pin:
    """A met2 pad on a router node at the block's edge, labelled there as the port."""
    o = block.outline
    if side in ("south", "north"):
        x = _on_grid(at, ox)
        y = o.y1 if side == "south" else o.y2
        box = Box(x - 0.2, o.y1, x + 0.2, o.y1 + 0.4) if side == "south" else Box(x - 0.2, o.y2 - 0.4, x + 0.2, o.y2)
        pin = Pin(net, "met2", Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    else:
        y = _on_grid(at, gy)
        x = o.x1 if side == "west" else o.x2
        box = Box(o.x1, y - 0.2, o.x1 + 0.4, y + 0.2) if side == "west" else Box(o.x2 - 0.4, y - 0.2, o.x2, y + 0.2)
        pin = Pin(net, "met2", Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    top.box("met2", box)
    block.ports[net] = ("met2", box)
    return pin


def _route(top: Canvas, block: Block, ox: float, gy: float) -> None:
    pl = block.placed
    P, N, KB, KD, SD, CK = pl["boot_p"], pl["boot_n"], pl["bank_b1c1"], pl["bank_dac"], pl["sum_driver"], pl["clocks"]
    B, D, dp, dn = pl["b1c1"], pl["dac"], pl["dummy_p"], pl["dummy_n"]

    def tab(k, net, side=None, channel=None, reach=1.0):
        plan = k.drawn.plan
        s, c = plan.ports[net] if net in plan.ports else (side, channel)
        end, direction = _bus_end(k, channel or c, net, side or s)
        return _tab(top, k.nets.get(net, net), end, direction, ox, reach)

    def edge(net, side, at):
        return _edge_pin(top, block, net, side, at, ox, gy)

    # every pin first, so that the router knows each net's metal
    summing = []
    for k, arr in ((KB, B), (KD, D)):
        for net in k.drawn.plan.upper[0]:
            bar = next(pin.box for pin in arr.drawn.canvas.pins if pin.net == net and pin.layer == "met3")
            # land on the top of the drain's met3 stub, clear of the bus's own via2
            bus = k.drawn.buses[("upper", net)]
            drain = next(term.x for term in k.drawn.terminals if term.net == net and term.channel == "upper")
            y = bus.centre[1]
            stub = _transform(Box(drain - 0.2, y - 0.2, drain + 0.2, y + 0.2), k.dx, k.dy, k.mirror)
            summing.append((net, Pin(net, "met3", _transform(bar, arr.dx, arr.dy, "")), Pin(net, "met3", stub)))
    rails = [Pin("vss", "met1", _rail(arr.box, top.layout, top.cell, top.tech, gy)) for arr in (B, D)]
    vdd_n, vss_n = tab(N, "vdd"), tab(N, "vss")
    nets = {
        # each bank's sum_gate and vcm buses cross it, so the routes join bank to bank
        "sum_gate": [[tab(SD, "gate"), tab(KB, "sum_gate")], [tab(KB, "sum_gate", "west", "lower"), tab(KD, "sum_gate")]],
        "vcm": [[tab(SD, "in"), tab(KB, "vcm", "east", "lower")], [tab(KB, "vcm"), tab(KD, "vcm", "east", "lower")],
                [tab(KD, "vcm"), edge("vcm", "south", KD.box.x1 - 1.6)]],
        "phi1e_b": [[tab(CK, "phi1e_b"), tab(SD, "hold")]],
        "phi1e_d": [[tab(CK, "phi1e_d"), tab(SD, "track")]],
        "phi1_b": [[tab(CK, "phi1_b"), tab(P, "hold"), tab(N, "hold")]],
        "phi1_d": [[tab(CK, "phi1_d"), tab(P, "track"), tab(N, "track")]],
        "phi1": [[tab(CK, "phi1"), edge("phi1", "south", CK.box.x1)]],
        "phi1e": [[tab(CK, "phi1e"), edge("phi1e", "south", CK.box.x1 + 2.4)]],
        "inp": [[tab(P, "in"), tab(dn, "inp")], [tab(P, "in", reach=2.6), edge("inp", "south", P.box.x1 - 2.0)]],
        "inn": [[tab(N, "in"), tab(dp, "inn")], [tab(N, "in", reach=2.6), edge("inn", "north", N.box.x1 - 2.0)]],
        "vdd": [[edge("vdd", "east", vdd_n.box.centre[1]), vdd_n, tab(P, "vdd"), tab(CK, "vdd"), tab(SD, "vdd")]],
        "vss": [[edge("vss", "east", vss_n.box.centre[1]), vss_n, tab(P, "vss"), tab(dp, "vss"), tab(dn, "vss"),
                 tab(CK, "vss"), tab(SD, "vss")],
                [rails[0], tab(KB, "vss")], [rails[1], tab(KD, "vss")], [rails[1], rails[0]],
                [block.strip_tie, rails[1]], [rails[0], tab(SD, "vss", reach=2.6)]],
    }
    for _, bar, bus in summing:
        top.pins += [bar, bus]
    top.pins += rails + [block.strip_tie]
    for chains in nets.values():
        for pins in chains:
            top.pins += pins

    router = Router(top, block.outline, origin=(ox, gy), shield_net="vss")
    block.router = router
    # no route through a cell; the arrays' bar row and the banks' upper buses stay open
    for name, k in pl.items():
        box = k.box
        if name in ("b1c1", "dac"):
            box = Box(box.x1, box.y1 + 0.6, box.x2, box.y2)
        elif name.startswith("bank"):
            upper = _transform(k.drawn.buses[("upper", k.drawn.plan.upper[0][0])], k.dx, k.dy, k.mirror)
            box = Box(box.x1, box.y1, box.x2, upper.y1 - 0.3)
        router.block(box)

    def chain(net, pins, shielded=False):
        for a, b in zip(pins[1:], pins[:-1]):
            path = router.route(net, a, b, shielded, reuse=True)
            block.routes[net] = block.routes.get(net, 0.0) + path.length(router.grid)

    # The summing nets run on met3 from the bars down to the row above their banks' buses, and no
    # other net crosses them there or their ports below the banks.
    channels = []
    for k, arr in ((KB, B), (KD, D)):
        bars = [_transform(pin.box, arr.dx, arr.dy, "") for pin in arr.drawn.canvas.pins
                if pin.layer == "met3" and pin.net in k.drawn.plan.upper[0]]
        x1 = min([k.box.x1] + [b.x1 for b in bars]) - 0.8
        x2 = max([k.box.x2] + [b.x2 for b in bars]) + 0.8
        bus = _transform(k.drawn.buses[("upper", k.drawn.plan.upper[0][0])], k.dx, k.dy, k.mirror)
        router.block(Box(x1, bus.y2 + 0.3, x2, gy - 0.45), ("met1", "met2"))
        channels.append((Box(x1, k.box.y2 - 0.8, x2, gy - 0.45), Box(k.box.x1, block.outline.y1, k.box.x2, k.box.y1)))
    for net, bar, bus in summing:
        chain(net, [bar, bus], shielded=True)
    router.tie_shields()
    for above, below in channels:
        router.block(above)
        router.block(below)
    for net, chains in nets.items():
        for pins in chains:
            chain(net, pins)
    router.draw()
