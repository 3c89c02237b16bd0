"""The bootstrap gate driver, drawn once for the input switch and for the sum-side driver.

Every device group is one finger row, and the groups stand west to east on one baseline inside
a p-tap ring on vss, the pfets in n-wells on their body net and the isolated nfets (the input
switch) in a p-well over deep n-well. Each source and drain strap leaves upwards and each gate
downwards on a met3 stub to a met2 bus of its net, in a channel above and a channel below the
ring. A net found in both channels is joined by a met3 trunk across the row. The Cboot units
stand above the upper channel, their met3 plates meshed into the net bottom and their capm
plates strapped on met4 into the net top.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from resin.cells import mim_array as mim
from resin.cells.common import ParameterError, need_count
from resin.cells.deep_nwell import isolate
from resin.cells.nfet_unit import nfet_unit
from resin.cells.pfet_unit import pfet_unit
from resin.cells.ptap_ring import DEFAULTS as PTAP_DEFAULTS
from resin.cells.ptap_ring import RING_CLEARANCE, ptap_ring
from resin.layout import Box, Canvas

EXTEND = 0.8        # strap run out to its stub's via2
GAP = 2.0           # between neighbouring device groups
STUB = 0.4          # met3 stub, trunk and tie width
BUS = 0.4           # met2 bus width
PITCH = 0.8         # between bus tracks
CHANNEL = 0.8       # from a ring's outer edge to the nearest track
SLOT = 0.8          # between two stubs of one slot
SLOT_END = 1.2      # from a slot's last stub to the next group
PLATE_CLEAR = 1.6   # from the upper channel's outer bus to the Cboot plates
EDGE = 0.6          # from the outermost drawing to a port's end
PORT = 0.8          # length of the labelled end of a port bus
MET3_SPACE = 0.3

PAD1 = 0.32         # met1 landing of a via
PAD2 = 0.37         # met2 landing of a via2


@dataclass(frozen=True)
class Part:
    """A group of equal devices in parallel, drawn as one finger row."""

    name: str
    polarity: str
    w: float
    l: float
    fingers: int
    d: str
    g: str
    s: str
    body: str
    down: tuple = ()        # nets whose source or drain strap goes down to the lower channel


@dataclass(frozen=True)
class Slot:
    """Room in the row for stubs that cross it: ("trunk", net) joins a net's buses across the
    row, ("ring", net) ties the vss ring from the upper channel and ("ring_low", net) from the
    lower one, ("pwell", net) and ("nring", net) the island's rings."""

    ties: tuple


@dataclass
class Plan:
    name: str
    row: list
    upper: list             # tracks above the ring, nearest first, each the nets that share it
    lower: list             # tracks below the ring, nearest first
    ports: dict             # port net: (side, channel)
    inner: tuple            # inner nets labelled in the top cell
    cboot_units: int
    island: list = field(default_factory=list)
    isolated: tuple = ("bulk", "vdd")   # the island's p-well net and n-well ring net
    through: tuple = ()                 # nets whose buses run to both edges of the cell


# tracks below the ring, nearest first, and the ports that every driver has
LOWER = [("gate",), ("vdd",), ("link",), ("track",), ("hold",)]
PORTS = {"track": ("west", "lower"), "hold": ("west", "lower"), "vdd": ("west", "upper"),
         "vss": ("west", "upper"), "in": ("east", "upper")}


def driver_row(sizes: dict, vdd_extra: tuple = (), vss_extra: tuple = (), input_extra: tuple = (),
               trunks: tuple = (), nets: dict | None = None) -> list:
    """The driver's groups and slots west to east, each group's (w, fingers) taken from sizes.
    Groups of a cell's own stand in three places: vdd_extra in the n-well of Mlink_reset,
    vss_extra among the nfets on vss after Mbottom, input_extra just before Minput. trunks
    are further nets that cross the row, and nets moves a driver terminal to another net,
    as {"Mbottom": {"g": "bottom_drive"}}."""
    nets = nets or {}

    def part(name, polarity, d, g, s, body):
        w, fingers = sizes[name]
        moved = {"d": d, "g": g, "s": s, **nets.get(name, {})}
        return Part(name, polarity, w, 0.35 if polarity == "p" else 0.15, fingers,
                    moved["d"], moved["g"], moved["s"], body)

    return [
        Slot((("ring", "vss"),)),
        part("Mlink_reset", "p", "link", "track", "vdd", "vdd"),
        *vdd_extra,
        Slot((("trunk", "link"), ("trunk", "vdd")) + tuple(("trunk", net) for net in trunks)),
        part("Mlink_down", "n", "link", "track", "bottom", "vss"),
        part("Mpull_down", "n", "cascode", "hold", "vss", "vss"),
        part("Mbottom", "n", "bottom", "hold", "vss", "vss"),
        *vss_extra,
        part("Mcharge", "p", "top", "gate", "vdd", "top"),
        part("Mlink", "p", "gate", "link", "top", "top"),
        Slot((("trunk", "gate"),)),
        part("Mcascode", "n", "gate", "vdd", "cascode", "vss"),
        *input_extra,
        part("Minput", "n", "in", "gate", "bottom", "vss"),
    ]

@dataclass
class Terminal:
    net: str
    channel: str            # "upper" or "lower"
    x: float
    y: float


@dataclass
class Drawn:
    """The drawn block, with where its pieces landed, for the cell's tests and its document."""

    canvas: Canvas
    ring: Box
    array: Box
    buses: dict = field(default_factory=dict)        # (channel, net): met2 box
    terminals: list = field(default_factory=list)
    island: object = None
    plan: object = None


class Wiring:
    """The met3 drawn by the block, held so that no two nets come too near."""

    def __init__(self, canvas: Canvas):
        self.canvas = canvas
        self.met3 = []

    def add(self, net: str, box: Box) -> Box:
        for other, drawn in self.met3:
            if other != net and _apart(box, drawn) < MET3_SPACE - 1e-6:
                raise ValueError(f"met3 of {net} at {box} comes within {MET3_SPACE} um of {other} at {drawn}")
        self.met3.append((net, box))
        return self.canvas.box("met3", box)

    def free(self, box: Box) -> bool:
        """True where box keeps the spacing from all met3 drawn so far, its own net's too, since a
        notch of one net is as much a spacing error."""
        return all(_apart(box, drawn) >= MET3_SPACE for _, drawn in self.met3)


def _apart(a: Box, b: Box) -> float:
    dx = max(a.x1 - b.x2, b.x1 - a.x2, 0.0)
    dy = max(a.y1 - b.y2, b.y1 - a.y2, 0.0)
    return math.hypot(dx, dy) if dx and dy else max(dx, dy)


def _square(x: float, y: float, side: float) -> Box:
    return Box(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via1(canvas: Canvas, x: float, y: float) -> None:
    canvas.box("via", _square(x, y, canvas.tech.via))


def via2(canvas: Canvas, x: float, y: float) -> None:
    t = canvas.tech
    canvas.box("via2", _square(x, y, t.via2))
    canvas.box("met2", _square(x, y, PAD2))


def via3(canvas: Canvas, x: float, y: float) -> None:
    canvas.box("via3", _square(x, y, canvas.tech.via3))


def up_from_met1(canvas: Canvas, x: float, y: float) -> None:
    """via1 and via2 stacked on met1 at (x, y), landed on met1 and met2."""
    canvas.box("met1", _square(x, y, PAD1))
    via1(canvas, x, y)
    via2(canvas, x, y)


# device groups

def draw_part(canvas: Canvas, part: Part, x: float, prefix: str) -> tuple[Box, list]:
    """Draw a group with its west edge at x and its diffusion from y = 0; returns its outline
    and its terminals."""
    params = dict(w=part.w, l=part.l, fingers=part.fingers, dummies=0, contacts=1)
    maker = nfet_unit if part.polarity == "n" else pfet_unit
    unit = maker(canvas.tech, canvas.layout, **params)
    unit.canvas.cell.name = f"{prefix}_{part.name.lower()}"
    outline = unit.canvas.bbox()
    dx = x - outline.x1
    canvas.place(unit.canvas, dx, 0.0)
    pins = {pin.net: Box(pin.box.x1 + dx, pin.box.y1, pin.box.x2 + dx, pin.box.y2)
            for pin in unit.canvas.pins}

    # A pfet takes its body through its n-tap strip, which is joined in met1 to the source
    # column. Source and drain swap freely, so the column on the body net is called the source.
    # A pfet with its body on neither is tied through the taps of its well's other pfets.
    source, drain = part.s, part.d
    if part.polarity == "p":
        if part.body == part.d:
            source, drain = part.d, part.s
        if part.body in (part.d, part.s):
            tap, strap = pins["b"], pins["s"]
            middle = part.w / 2
            canvas.box("met1", Box(tap.x1, middle - 0.1, strap.x1 + 0.2, middle + 0.1))

    # straps out to their stubs, drain east and source west
    t = canvas.tech
    d, s = pins["d"], pins["s"]
    canvas.box("met2", Box(d.x1, d.y1, d.x2 + EXTEND, d.y2))
    canvas.box("met2", Box(s.x1 - EXTEND, s.y1, s.x2, s.y2))
    drain_x = d.x2 + EXTEND - PAD2 / 2
    source_x = s.x1 - EXTEND + PAD2 / 2
    for xv, box in ((drain_x, d), (source_x, s)):
        canvas.box("via2", _square(xv, (box.y1 + box.y2) / 2, t.via2))

    # gate pad under the gate bar
    g = pins["g"]
    gate_x = (g.x1 + g.x2) / 2
    up_from_met1(canvas, gate_x, g.y1)

    def channel(net):
        return "lower" if net in part.down else "upper"

    terminals = [Terminal(drain, channel(drain), drain_x, (d.y1 + d.y2) / 2),
                 Terminal(source, channel(source), source_x, (s.y1 + s.y2) / 2),
                 Terminal(part.g, "lower", gate_x, g.y1)]
    placed = Box(outline.x1 + dx, outline.y1, outline.x2 + dx, outline.y2)
    return placed.union(Box(source_x - PAD2 / 2, 0, drain_x + PAD2 / 2, 0)), terminals


def _lay_row(canvas: Canvas, items: list, prefix: str, x: float = 0.0):
    """Place groups and slots west to east from x; returns the outline, the terminals, each
    slot tie as (kind, net, x), and the outline of every pfet well group."""
    outline = None
    terminals, ties, wells, tied = [], [], [], []
    well_net, well_box = None, None
    for item in items:
        if isinstance(item, Slot):
            positions = [x - 0.6 + SLOT * k for k in range(len(item.ties))]
            for (kind, net), position in zip(item.ties, positions):
                ties.append((kind, net, position))
            box = Box(positions[0], 0, positions[-1], 0)
            x = positions[-1] + SLOT_END
        else:
            box, found = draw_part(canvas, item, x, prefix)
            terminals += found
            x = box.x2 + GAP
            net = item.body if item.polarity == "p" else None
            if net is not None and net == well_net:
                well_box = well_box.union(box)
                wells[-1] = (net, well_box)
                tied[-1] |= net in (item.d, item.s)
            elif net is not None:
                well_net, well_box = net, box
                wells.append((net, box))
                tied.append(net in (item.d, item.s))
            else:
                well_net = None
        outline = box if outline is None else outline.union(box)
        if isinstance(item, Slot):
            well_net = None
    for (net, _), joined in zip(wells, tied):
        if not joined:
            raise ParameterError(f"{prefix}: an n-well on {net} holds no pfet with its source or drain on {net}")
    return outline, terminals, ties, wells


def _wells(canvas: Canvas, wells: list) -> None:
    """One n-well over each group of neighbouring pfets on the same body net."""
    layer = canvas.layout.layer(*canvas.tech.layer("nwell"))
    for _, box in wells:
        drawn = [b for b in _boxes_on(canvas, layer) if b.x1 >= box.x1 - 1e-6 and b.x2 <= box.x2 + 1e-6]
        top = max(b.y2 for b in drawn)
        bottom = min(b.y1 for b in drawn)
        canvas.box("nwell", Box(min(b.x1 for b in drawn), bottom, max(b.x2 for b in drawn), top))


def _boxes_on(canvas: Canvas, layer: int) -> list:
    found = []
    it = canvas.cell.begin_shapes_rec(layer)
    while not it.at_end():
        b = it.shape().dbbox().transformed(it.dtrans())
        found.append(Box(b.left, b.bottom, b.right, b.top))
        it.next()
    return found


def pwell_tie(canvas: Canvas, x: float, y: float) -> None:
    """The only join of the isolated p-well's tap ring to its net's wiring."""
    canvas.box("met1", _square(x, y, PAD1))
    via1(canvas, x, y)
    via2(canvas, x, y)


def _island(top: Canvas, plan: Plan, x: float) -> tuple[Box, list, object]:
    """The isolated p-well with its devices, drawn in a cell of its own and placed from x."""
    pwell_net, nring_net = plan.isolated
    cell = Canvas.new(top.tech, f"{plan.name}_island", top.layout)
    outline, terminals, ties, _ = _lay_row(cell, plan.island, plan.name)
    core = outline.grown(RING_CLEARANCE)
    island = isolate(cell, core, pwell_net, nring_net, generator=plan.name)
    for kind, net, position in ties:
        if kind == "pwell":
            if net != pwell_net:
                raise ParameterError(f"{plan.name}: the p-well tie must be on {pwell_net}, not {net}")
            y = (island.pwell_top.y1 + island.pwell_top.y2) / 2
            pwell_tie(cell, position, y)
        elif kind == "nring":
            y = (island.nring_top.y1 + island.nring_top.y2) / 2
            up_from_met1(cell, position, y)
        else:
            raise ParameterError(f"{plan.name}: an island slot ties only pwell and nring, not {kind}")
        terminals.append(Terminal(net, "upper", position, y))
    drawn = cell.bbox()
    dx = x - drawn.x1
    top.place(cell, dx, 0.0)
    for terminal in terminals:
        terminal.x += dx
    for name in ("dnwell", "pwell_top", "nring_top", "outer"):
        box = getattr(island, name)
        setattr(island, name, Box(box.x1 + dx, box.y1, box.x2 + dx, box.y2))
    return Box(drawn.x1 + dx, drawn.y1, drawn.x2 + dx, drawn.y2), terminals, island


# Cboot

def _cboot(top: Canvas, plan: Plan, x1: float, y1: float, width: float) -> tuple[Box, list, list]:
    """The Cboot units in rows from (x1, y1), as many to a row as fit in width; returns the
    array's outline, the met4 strap of its first row and the plate bottoms of that row."""
    count = need_count(plan.name, "cboot_units", plan.cboot_units, 1)
    t = top.tech
    side = 3.725
    pitch = side + mim.GAP
    h, far = mim.halves(side)
    plate = t.m3_capm
    columns = max(1, min(count, int((width + mim.GAP) // pitch)))
    rows = math.ceil(count / columns)

    unit = Canvas.new(t, f"{plan.name}_cboot", top.layout)
    pad = mim.plate_unit(unit, side)
    reach = pad.x2

    x0 = x1 + plate + h
    y0 = y1 + plate + h
    centres = {}
    for k in range(count):
        r, c = divmod(k, columns)
        centres[(r, c)] = (x0 + c * pitch, y0 + r * pitch)
        top.place(unit, *centres[(r, c)])

    # bottom plates meshed on met3
    for (r, c), (x, y) in centres.items():
        if (r, c + 1) in centres:
            top.box("met3", Box(x + far, y - mim.TAB / 2, x + pitch - h, y + mim.TAB / 2))
        if (r + 1, c) in centres:
            top.box("met3", Box(x - mim.TAB / 2, y + far, x + mim.TAB / 2, y + pitch - h))

    # capm plates strapped on met4, row by row and up the first column
    straps = []
    for r in range(rows):
        xs = [centres[(r, c)][0] for c in range(columns) if (r, c) in centres]
        y = centres[(r, 0)][1]
        straps.append(top.box("met4", Box(xs[0] - reach, y - reach, xs[-1] + reach, y + reach)))
    if rows > 1:
        top.box("met4", Box(x0 - reach, y0, x0 + reach, centres[(rows - 1, 0)][1]))

    array = Box(x0 - h - plate, y0 - h - plate,
                x0 + (columns - 1) * pitch + far + plate, y0 + (rows - 1) * pitch + far + plate)
    bottoms = [x for (r, _), (x, _) in sorted(centres.items()) if r == 0]
    return array, straps[0], bottoms


# the block

def draw(tech, plan: Plan, layout=None) -> Drawn:
    """The row in its ring with its channels, and Cboot above unless plan.cboot_units is 0;
    drawn into layout when given, so that a block can place it."""
    need_count(plan.name, "cboot_units", plan.cboot_units, 0)
    top = Canvas.new(tech, plan.name, layout)
    wiring = Wiring(top)

    # device row, then the island east of it
    outline, terminals, ties, wells = _lay_row(top, plan.row, plan.name)
    _wells(top, wells)
    island = None
    if plan.island:
        box, found, island = _island(top, plan, outline.x2 + GAP)
        outline = outline.union(box)
        terminals += found

    # vss ring round all
    core = outline.grown(RING_CLEARANCE)
    ring = ptap_ring(tech, top.layout, name=f"{plan.name}_vss", net="vss", box=core)
    top.place(ring.canvas)
    width = PTAP_DEFAULTS["width"]
    outer = core.grown(width)
    trunks = []
    for kind, net, position in ties:
        if kind in ("ring", "ring_low"):
            y = core.y2 + width / 2 if kind == "ring" else core.y1 - width / 2
            up_from_met1(top, position, y)
            terminals.append(Terminal(net, "upper" if kind == "ring" else "lower", position, y))
        elif kind == "trunk":
            trunks.append((net, position))
        else:
            raise ParameterError(f"{plan.name}: a row slot holds trunks and ring ties, not {kind}")

    # bus tracks
    track_y = {}
    # Tracks sit on whole multiples of the pitch, so that a block placing the cell on that grid
    # finds every port end on a router track.
    upper_base = math.ceil(round((outer.y2 + CHANNEL) / PITCH, 6)) * PITCH
    lower_base = math.floor(round((outer.y1 - CHANNEL) / PITCH, 6)) * PITCH
    for channel, tracks, base, step in (("upper", plan.upper, upper_base, PITCH),
                                        ("lower", plan.lower, lower_base, -PITCH)):
        for k, nets in enumerate(tracks):
            for net in nets:
                track_y[(channel, net)] = base + k * step
    for terminal in terminals:
        if (terminal.channel, terminal.net) not in track_y:
            raise ParameterError(f"{plan.name}: net {terminal.net} has no track in the {terminal.channel} channel")
    taps = {key: [] for key in track_y}

    # stubs and trunks
    for terminal in terminals:
        y = track_y[(terminal.channel, terminal.net)]
        wiring.add(terminal.net, Box(terminal.x - STUB / 2, min(y, terminal.y) - STUB / 2,
                                     terminal.x + STUB / 2, max(y, terminal.y) + STUB / 2))
        taps[(terminal.channel, terminal.net)].append(terminal.x)
    for net, position in trunks:
        low, high = track_y[("lower", net)], track_y[("upper", net)]
        wiring.add(net, Box(position - STUB / 2, low - STUB / 2, position + STUB / 2, high + STUB / 2))
        taps[("lower", net)].append(position)
        taps[("upper", net)].append(position)

    # Cboot above the upper channel
    array = outer
    if plan.cboot_units:
        highest = max(y for (channel, _), y in track_y.items() if channel == "upper")
        array, strap, bottoms = _cboot(top, plan, outer.x1, highest + BUS / 2 + PLATE_CLEAR, outer.width)
        _join_bottom(top, wiring, plan, array, bottoms, track_y[("upper", "bottom")], taps)
        _join_top(top, wiring, plan, strap, track_y[("upper", "top")], taps)

    # buses, each out to its port's edge
    west = min(outer.x1, array.x1) - EDGE
    east = max(outer.x2, array.x2) + EDGE
    drawn = Drawn(top, outer, array, terminals=terminals, island=island, plan=plan)
    for (channel, net), xs in taps.items():
        if not xs:
            continue
        x1, x2 = min(xs) - STUB, max(xs) + STUB
        side, port_channel = plan.ports.get(net, (None, None))
        if port_channel == channel:
            x1, x2 = (west, x2) if side == "west" else (x1, east)
        if net in plan.through:
            x1, x2 = west, east
        y = track_y[(channel, net)]
        drawn.buses[(channel, net)] = Box(x1, y - BUS / 2, x2, y + BUS / 2)
        for x in xs:
            via2(top, x, y)
    _check_tracks(plan, drawn.buses, track_y)
    for box in drawn.buses.values():
        top.box("met2", box)

    # labels: ports at the edge, inner nets on their buses
    for net, (side, channel) in plan.ports.items():
        bus = drawn.buses.get((channel, net))
        if bus is None:
            raise ParameterError(f"{plan.name}: port {net} has no bus in the {channel} channel")
        end = Box(bus.x1, bus.y1, bus.x1 + PORT, bus.y2) if side == "west" else Box(bus.x2 - PORT, bus.y1, bus.x2, bus.y2)
        top.label(net, "met2", end)
    for net in plan.inner:
        bus = drawn.buses.get(("upper", net)) or drawn.buses.get(("lower", net))
        if bus is None:
            raise ParameterError(f"{plan.name}: inner net {net} has no bus to label")
        top.text(net, "met2", bus)
    return drawn


def _nearest(taps: list, fallback: float) -> float:
    return sum(taps) / len(taps) if taps else fallback


def _join_bottom(top: Canvas, wiring: Wiring, plan: Plan, array: Box, bottoms: list, y: float, taps: dict) -> None:
    """A met3 tab down to the bottom bus from the plate nearest the bus's own stubs."""
    plate_bottom = array.y1
    near = round(_nearest(taps[("upper", "bottom")], (array.x1 + array.x2) / 2), 2)
    for x in sorted(bottoms, key=lambda x: abs(x - near)):
        for shift in (0.0, 0.5, -0.5, 1.0, -1.0):
            box = Box(x + shift - STUB / 2, y - STUB / 2, x + shift + STUB / 2, plate_bottom + 0.1)
            if wiring.free(box):
                wiring.add("bottom", box)
                taps[("upper", "bottom")].append(x + shift)
                return
    raise ParameterError(f"{plan.name}: no room for the tab from the Cboot plates to the bottom bus")


def _join_top(top: Canvas, wiring: Wiring, plan: Plan, strap: Box, y: float, taps: dict) -> None:
    """A via2 on the top bus near its own stubs, met3 east to a via3 and met4 up to the
    first row's strap, so that the bus stays short."""
    near = round(_nearest(taps[("upper", "top")], strap.x1), 2)

    def pad(x):
        return Box(x - STUB / 2, y - STUB / 2, x + 0.6 + STUB / 2, y + STUB / 2)

    steps = (k * sign for k in range(400) for sign in (1, -1))
    x = next((near + 0.1 * k for k in steps if wiring.free(pad(near + 0.1 * k))), None)
    if x is None:
        raise ParameterError(f"{plan.name}: no room for the join of the top bus to the Cboot straps")
    wiring.add("top", pad(x))
    taps[("upper", "top")].append(x)
    via3(top, x + 0.6, y)
    rise = x + 0.6
    top.box("met4", Box(rise - STUB / 2, y - STUB / 2, rise + STUB / 2, (strap.y1 + strap.y2) / 2))
    top.box("met4", Box(min(rise - STUB / 2, strap.x1), strap.y1, max(rise + STUB / 2, strap.x2), strap.y2))


def _check_tracks(plan: Plan, buses: dict, track_y: dict) -> None:
    """Two nets that share a track must not meet on it."""
    for tracks, channel in ((plan.upper, "upper"), (plan.lower, "lower")):
        for nets in tracks:
            drawn = [(net, buses[(channel, net)]) for net in nets if (channel, net) in buses]
            for i, (a, box_a) in enumerate(drawn):
                for b, box_b in drawn[i + 1:]:
                    if box_a.x1 < box_b.x2 + PITCH / 2 and box_b.x1 < box_a.x2 + PITCH / 2:
                        raise ParameterError(f"{plan.name}: {a} and {b} share a {channel} track and would meet")
