"""Common-centroid array of cap_mim_m3_1 units in a ring of dummy units.

Rows of units face each other in pairs across a channel of met3 group lines, and each unit
reaches its line through the same met3 tab, via2 and met2 link. The capm plate of each unit is
contacted to met4 and leaves on the other side through a met4 tab that runs between the dummies
to its drive net. Every unit is one template cell, placed mirrored so that the array is point
symmetric, and the dummies tie both plates to one net through a met3 strap around the ring.
"""

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from resin import tech as kit
from resin.cells.common import Capacitor, Generated, ParameterError, check_params, need_number
from resin.layout import Box, Canvas, cut_positions, snap, snap_down

MODEL = "sky130_fd_pr__cap_mim_m3_1"
DEFAULTS = {"map": None, "groups": None, "channels": None, "unit": 3.725, "dummy_net": "dummy",
            "group_lines": True}

GAP = 1.5           # capm to capm between neighbouring units, dummies included
TAB = 0.74          # met3 tab and via stacks
LINK = 0.8          # met2 link from a tab to its line
STRIP = 0.4         # met4 drive tab
LINE = 0.5          # met3 group line, met2 joiner, met4 drive line in an inner gap
LINE_SPACE = 0.3
TIE = 2.0           # dummy plate to the met2 dummy strap
STRAP = 0.8
EXIT = 1.0          # group lines beyond the strap, so each has an end on both sides
DRIVE_LINE = 1.0    # met4 drive line outside the ring
PAD = 1.0           # met4 end of a drive tab of its own net
CLEAR = 0.5         # met4 clearance outside the strap
CUTS = (-0.3, 0.1)  # lower edges of two 0.2 um cuts side by side

# Magic's capm.11 counts a via on a plate's own tab as unrelated metal3, so vias stay 1.34 um off
VIA_CLEAR = 1.35
TAB_REACH = VIA_CLEAR + 0.2 + 0.1


@dataclass
class Unit:
    group: str
    index: int
    row: int                  # from the bottom
    column: int
    plate: str
    drive: str
    x: float = 0.0
    y: float = 0.0


@dataclass
class Plan:
    name: str
    unit: float
    rows: int
    columns: int
    units: list
    groups: dict
    channels: list            # line nets of each channel, bottom to top
    dummy_net: str
    group_lines: bool = True
    pitch_x: float = 0.0
    row_y: list = field(default_factory=list)

    def centroid(self, group: str) -> tuple[float, float]:
        members = [u for u in self.units if u.group == group]
        return (sum(u.x for u in members) / len(members), sum(u.y for u in members) / len(members))

    @property
    def centre(self) -> tuple[float, float]:
        return ((self.columns - 1) * self.pitch_x / 2, (self.row_y[0] + self.row_y[-1]) / 2)


def _fail(name: str, message: str):
    raise ParameterError(f"mim_array {name}: {message}")


def _net(name: str, what: str, value) -> str:
    if not isinstance(value, str) or not value.isidentifier():
        _fail(name, f"{what} must be a plain net name, got {value!r}")
    return value


def _read_map(name: str, rows) -> list[list[str]]:
    if not isinstance(rows, (list, tuple)) or not rows:
        _fail(name, f"map must be a non-empty list of rows of group names, got {rows!r}")
    grid = []
    for k, row in enumerate(rows):
        if isinstance(row, str):
            row = row.split()
        if not isinstance(row, (list, tuple)) or not row or not all(isinstance(g, str) for g in row):
            _fail(name, f"map row {k} must be a non-empty list of group names, got {row!r}")
        grid.append(list(row))
    if len({len(row) for row in grid}) != 1:
        _fail(name, f"map rows differ in length ({', '.join(str(len(r)) for r in grid)})")
    if len(grid) % 2:
        _fail(name, f"map has {len(grid)} rows; rows face their group lines in pairs, so the count must be even")
    return grid


def _read_groups(name: str, groups, counts: Counter) -> dict:
    if not isinstance(groups, dict) or not groups:
        _fail(name, f"groups must map each group name to its plate and drive nets, got {groups!r}")
    unknown = sorted(set(counts) - set(groups))
    if unknown:
        _fail(name, f"map names group {', '.join(unknown)}, which groups does not define")
    read = {}
    for group, spec in groups.items():
        if group not in counts:
            _fail(name, f"group {group} has no unit in the map")
        if not isinstance(spec, dict) or set(spec) != {"plate", "drive"}:
            _fail(name, f"group {group} must give exactly plate and drive, got {spec!r}")
        if counts[group] % 2:
            _fail(name, f"group {group} has {counts[group]} units; an odd count cannot be common-centroid")
        plate = _net(name, f"group {group} plate", spec["plate"])
        drive = spec["drive"]
        if isinstance(drive, (list, tuple)):
            if len(drive) != counts[group]:
                _fail(name, f"group {group} lists {len(drive)} drive nets for {counts[group]} units")
            drive = [_net(name, f"group {group} drive", d) for d in drive]
        else:
            drive = _net(name, f"group {group} drive", drive)
        read[group] = (plate, drive)
    return read


def _default_channels(units: list, rows: int) -> list[list[str]]:
    channels = []
    for k in range(rows // 2):
        lower = [u.plate for u in sorted(units, key=lambda u: u.column) if u.row == 2 * k]
        upper = [u.plate for u in sorted(units, key=lambda u: u.column) if u.row == 2 * k + 1]
        order = list(dict.fromkeys(lower))
        order += [net for net in dict.fromkeys(upper) if net not in order]
        channels.append(order)
    return channels


def _line_of(unit: Unit, lines: list[str]) -> int:
    """The line a unit links to: the nearest one of its net, seen from its side of the channel."""
    found = [i for i, net in enumerate(lines) if net == unit.plate]
    return found[0] if unit.row % 2 == 0 else found[-1]


def plan(tech, params: dict) -> Plan:
    p = check_params("mim_array", params, {"name": "mim_array", **DEFAULTS})
    name = p["name"]
    side = need_number(f"mim_array {name}", "unit", p["unit"], tech.rule("capm_width"))
    grid = _read_map(name, p["map"])
    counts = Counter(g for row in grid for g in row)
    groups = _read_groups(name, p["groups"], counts)
    dummy_net = _net(name, "dummy_net", p["dummy_net"])
    rows, columns = len(grid), len(grid[0])

    # units numbered within a group by column, then from the top
    units = []
    seen = Counter()
    cells = [(c, rows - 1 - r, g) for r, row in enumerate(grid) for c, g in enumerate(row)]
    for column, row, group in sorted(cells, key=lambda t: (t[0], -t[1])):
        plate, drive = groups[group]
        index = seen[group]
        seen[group] += 1
        net = drive[index] if isinstance(drive, list) else drive
        units.append(Unit(group, index, row, column, plate, net))

    plates = {u.plate for u in units}
    drives = {u.drive for u in units}
    clash = drives & (plates | {dummy_net})
    if clash:
        _fail(name, f"net {', '.join(sorted(clash))} would join a drive plate to a met3 plate")
    if dummy_net in plates:
        _fail(name, f"dummy_net {dummy_net} is also a group plate")

    channels = p["channels"]
    if channels is None:
        channels = _default_channels(units, rows)
    if (not isinstance(channels, (list, tuple)) or len(channels) != rows // 2
            or not all(isinstance(c, (list, tuple)) and c for c in channels)):
        _fail(name, f"channels must list the line nets of each of the {rows // 2} channels, got {channels!r}")
    channels = [[_net(name, "channel line", n) for n in lines] for lines in channels]
    strays = {n for lines in channels for n in lines} - plates - {dummy_net}
    if strays:
        _fail(name, f"channel line {', '.join(sorted(strays))} is neither a group plate nor the dummy net")
    for unit in units:
        if unit.plate not in channels[unit.row // 2]:
            _fail(name, f"unit {unit.group}{unit.index} in row {unit.row} has no {unit.plate} line "
                        f"in channel {unit.row // 2}")

    # two units of one column meet in their channel's met2 only on one net
    for k, lines in enumerate(channels):
        for column in range(columns):
            pair = [u for u in units if u.column == column and u.row // 2 == k]
            if len(pair) == 2:
                lower, upper = sorted(pair, key=lambda u: u.row)
                if lower.plate != upper.plate and _line_of(lower, lines) >= _line_of(upper, lines):
                    _fail(name, f"channel {k}, column {column}: the links of {lower.plate} and "
                                f"{upper.plate} would cross; order the channel's lines differently")

    # each gap between row pairs, and each outer side, carries one shared drive net or nets of their own
    for gap in range(rows // 2 + 1):
        facing = [u for u in units if u.row in (2 * gap - 1, 2 * gap)]
        shared = {u.drive for u in facing if not isinstance(groups[u.group][1], list)}
        own = [u for u in facing if isinstance(groups[u.group][1], list)]
        if len(shared) > 1 or (shared and own):
            _fail(name, f"the drive gap below row {2 * gap} mixes drive nets {', '.join(sorted({u.drive for u in facing}))}")
        if own and 0 < gap < rows // 2:
            _fail(name, f"units with drive nets of their own must sit in the top or bottom row, "
                        f"not in row {own[0].row}")

    if not isinstance(p["group_lines"], bool):
        _fail(name, f"group_lines must be true or false, got {p['group_lines']!r}")
    result = Plan(name, side, rows, columns, units, groups, channels, dummy_net, p["group_lines"])
    _place(result, tech)
    return result


def channel_height(lines: int, tech) -> float:
    return 2 * (TAB_REACH + tech.m3_space) + lines * LINE + (lines - 1) * LINE_SPACE


def _place(plan: Plan, tech) -> None:
    plan.pitch_x = plan.unit + GAP
    plan.row_y = [0.0]
    for r in range(1, plan.rows):
        gap = channel_height(len(plan.channels[r // 2]), tech) if r % 2 else GAP
        plan.row_y.append(round(plan.row_y[-1] + plan.unit + gap, 6))
    for u in plan.units:
        u.x, u.y = u.column * plan.pitch_x, plan.row_y[u.row]


def line_bottom(plan: Plan, tech, channel: int, index: int) -> float:
    """Lower edge of a group line, counted from the bottom of its channel."""
    h, _ = halves(plan.unit)
    return plan.row_y[2 * channel] + h + TAB_REACH + tech.m3_space + index * (LINE + LINE_SPACE)


def unit_links(plan: Plan, tech) -> list[tuple[Unit, float, float]]:
    """Each unit with the centre of the line it links to and the met2 link's length, from the
    line's centre to the centre of the unit's tab via."""
    h, _ = halves(plan.unit)
    tab_via = h + TAB_REACH - 0.2
    found = []
    for u in plan.units:
        k = u.row // 2
        centre = line_bottom(plan, tech, k, _line_of(u, plan.channels[k])) + LINE / 2
        tab = u.y + tab_via if u.row % 2 == 0 else u.y - tab_via
        found.append((u, centre, abs(centre - tab)))
    return found


# The plain template has its met3 tab down and its drive tab up, jogging right.
def _orientation(row: int, rows: int) -> db.DTrans:
    lower_half = row < rows // 2
    above_channel = row % 2 == 1
    if lower_half:
        return db.DTrans.R0 if above_channel else db.DTrans.M0
    return db.DTrans.M90 if above_channel else db.DTrans.R180


def halves(s: float) -> tuple[float, float]:
    """Template extents either side of its origin, both on grid, so the origin sits 2.5 nm off centre at most."""
    h = snap_down(s / 2)
    return h, round(s - h, 6)


def plate_unit(canvas: Canvas, s: float) -> Box:
    """One cap_mim_m3_1 unit of side s about the origin: capm, its met3 plate, and the capm
    contacted to a met4 pad at its centre; returns the met4 pad."""
    t = canvas.tech
    h, far = halves(s)
    capm = canvas.box("capm", Box(-h, -h, far, far))
    canvas.box("met3", capm.grown(t.m3_capm))

    # Contact the capm plate through a small met4 pad at its centre. Magic counts the fringe of
    # met4 over a capm edge into the bottom plate on top of the model's own, so met4 stays inside.
    for x in CUTS:
        for y in CUTS:
            canvas.box("via3", Box(x, y, x + t.via3, y + t.via3))
    reach = CUTS[1] + t.via3 + t.m4_via3
    return canvas.box("met4", Box(-reach, -reach, reach, reach))


def _unit_template(canvas: Canvas, s: float, dummy: bool) -> None:
    t = canvas.tech
    h, far = halves(s)
    plate_unit(canvas, s)

    edge = -h - t.m3_capm
    if dummy:
        # tie to the strap
        canvas.box("met3", Box(-TAB / 2, edge - TIE - STRAP, TAB / 2, edge))
        for x in CUTS:
            canvas.box("via2", Box(x, edge - TIE - 0.5, x + t.via2, edge - TIE - 0.3))
        canvas.box("met4", Box(-STRIP / 2, -h - TAB_REACH, STRIP / 2, 0))
        canvas.box("met4", Box(-TAB / 2, -h - TAB_REACH, TAB / 2, -h - VIA_CLEAR + 0.1))
        for x in CUTS:
            canvas.box("via3", Box(x, -h - VIA_CLEAR - t.via3, x + t.via3, -h - VIA_CLEAR))
        return

    # met3 tab to the channel
    tab_end = -h - TAB_REACH
    canvas.box("met3", Box(-TAB / 2, tab_end, TAB / 2, edge))
    for x in CUTS:
        canvas.box("via2", Box(x, tab_end + 0.1, x + t.via2, tab_end + 0.1 + t.via2))

    # drive tab out, then along the gap
    jog_y = far + GAP / 2
    strip_x = far + GAP / 2
    canvas.box("met4", Box(-STRIP / 2, 0, STRIP / 2, jog_y + STRIP / 2))
    canvas.box("met4", Box(-STRIP / 2, jog_y - STRIP / 2, strip_x + STRIP / 2, jog_y + STRIP / 2))


def mim_array(tech=None, layout=None, **params) -> Generated:
    tech = tech or kit.load()
    t = tech
    a = plan(tech, params)
    s = a.unit
    h, far = halves(s)
    px = a.pitch_x
    row_y = a.row_y

    top = Canvas.new(tech, a.name, layout)
    unit = Canvas.new(tech, f"{a.name}_unit", top.layout)
    _unit_template(unit, s, dummy=False)
    dummy = Canvas.new(tech, f"{a.name}_dummy", top.layout)
    _unit_template(dummy, s, dummy=True)

    def put(template: Canvas, orientation: db.DTrans, x: float, y: float) -> None:
        place = db.DTrans(db.DVector(snap(x), snap(y))) * orientation
        top.cell.insert(db.DCellInstArray(template.cell.cell_index(), place))

    # units
    for u in a.units:
        put(unit, _orientation(u.row, a.rows), u.x, u.y)

    # dummy ring, ties facing out
    bottom_y = row_y[0] - s - GAP
    top_y = row_y[-1] + s + GAP
    left_x = -px
    right_x = a.columns * px
    dummy_count = 0
    for column in range(-1, a.columns + 1):
        x = column * px
        put(dummy, db.DTrans.R0, x, bottom_y)
        put(dummy, db.DTrans.R180, x, top_y)
        dummy_count += 2
    for y in row_y:
        put(dummy, db.DTrans.R270, left_x, y)
        put(dummy, db.DTrans.R90, right_x, y)
        dummy_count += 2

    # dummy strap on met2
    reach = far + t.m3_capm + TIE
    ring = Box(left_x - reach, bottom_y - reach, right_x + reach, top_y + reach)
    strap = ring.grown(STRAP)
    strap_sides = [top.box("met2", Box(strap.x1, strap.y1, strap.x2, ring.y1)),
                   top.box("met2", Box(strap.x1, ring.y2, strap.x2, strap.y2)),
                   top.box("met2", Box(strap.x1, ring.y1, ring.x1, ring.y2)),
                   top.box("met2", Box(ring.x2, ring.y1, strap.x2, ring.y2))]

    # channel lines across the ring
    lines = {}
    for k, nets in enumerate(a.channels):
        for i, net in enumerate(nets):
            y1 = line_bottom(a, tech, k, i)
            box = Box(strap.x1 - EXIT, y1, strap.x2 + EXIT, y1 + LINE)
            if a.group_lines or net == a.dummy_net:
                box = top.box("met3", box)
            lines.setdefault(net, []).append(box)
            lines[(k, i)] = box
            if net == a.dummy_net:
                for x in (strap.x1 + STRAP / 2, strap.x2 - STRAP / 2):
                    for dx in CUTS:
                        top.box("via2", Box(x + dx, y1 + 0.15, x + dx + t.via2, y1 + 0.35))

    # links from tabs to lines
    tab_reach = h + TAB_REACH
    for u in a.units:
        line = lines[(u.row // 2, _line_of(u, a.channels[u.row // 2]))]
        ly = (line.y1 + line.y2) / 2
        if a.group_lines:
            for x in CUTS:
                top.box("via2", Box(u.x + x, ly - t.via2 / 2, u.x + x + t.via2, ly + t.via2 / 2))
        if u.row % 2 == 0:
            link = top.box("met2", Box(u.x - LINK / 2, u.y + tab_reach - 0.4, u.x + LINK / 2, ly + t.via2 / 2 + 0.1))
        else:
            link = top.box("met2", Box(u.x - LINK / 2, ly - t.via2 / 2 - 0.1, u.x + LINK / 2, u.y - tab_reach + 0.4))
        if not a.group_lines:
            tab = u.y + tab_reach - 0.2 if u.row % 2 == 0 else u.y - tab_reach + 0.2
            top.pin(u.plate, "met2", Box(link.x1, tab - 0.2, link.x2, tab + 0.2))

    # met2 joiners under the left dummies
    joined = [net for net in dict.fromkeys(n for c in a.channels for n in c)
              if len(lines[net]) > 1 and net != a.dummy_net and a.group_lines]
    slots = cut_positions(left_x - h + 0.2, left_x + h - 0.2, LINE, LINE_SPACE)
    if len(joined) > len(slots):
        _fail(a.name, f"{len(joined)} group nets need joiners, but only {len(slots)} fit under a dummy")
    for net, x in zip(joined, slots):
        boxes = lines[net]
        top.box("met2", Box(x, min(b.y1 for b in boxes), x + LINE, max(b.y2 for b in boxes)))
        for b in boxes:
            cy = (b.y1 + b.y2) / 2
            top.box("via2", Box(x + 0.15, cy - 0.1, x + 0.35, cy + 0.1))

    # drive tabs and lines
    strip_offset = far + GAP / 2
    drive_lines = {}
    for gap in range(a.rows // 2 + 1):
        facing = [u for u in a.units if u.row in (2 * gap - 1, 2 * gap)]
        if not facing:
            continue
        xs = []
        for u in facing:
            xs.append(u.x + (strip_offset if u.row < a.rows // 2 else -strip_offset))
        net = facing[0].drive
        own = isinstance(a.groups[facing[0].group][1], list)
        if 0 < gap < a.rows // 2:
            gy = row_y[2 * gap - 1] + far + GAP / 2
            box = top.box("met4", Box(min(xs) - STRIP / 2, gy - LINE / 2, max(xs) + STRIP / 2, gy + LINE / 2))
            drive_lines.setdefault(net, []).append(box)
            top.pin(net, "met4", box)
            continue
        outward = 1 if gap == a.rows // 2 else -1
        start = (row_y[-1] if outward > 0 else row_y[0]) + outward * (far + GAP / 2)
        beyond = (strap.y2 if outward > 0 else strap.y1) + outward * CLEAR
        for u, x in zip(facing, xs):
            if own:
                end = beyond + outward * PAD
                box = top.box("met4", Box(x - STRIP / 2, min(start, end), x + STRIP / 2, max(start, end)))
                top.pin(u.drive, "met4", Box(box.x1, min(beyond, end), box.x2, max(beyond, end)))
            else:
                end = beyond + outward * DRIVE_LINE
                top.box("met4", Box(x - STRIP / 2, min(start, end), x + STRIP / 2, max(start, end)))
        if not own:
            y1, y2 = sorted((beyond, beyond + outward * DRIVE_LINE))
            box = top.box("met4", Box(min(xs) - STRIP / 2, y1, max(xs) + STRIP / 2, y2))
            drive_lines.setdefault(net, []).append(box)
            top.pin(net, "met4", box)

    # met4 joiners right of the lines
    x = strap.x2 + EXIT + 2.0
    spans = []
    for net, boxes in drive_lines.items():
        if len(boxes) < 2:
            continue
        crossed = [other for other, y1, y2 in spans if any(y1 < b.y1 < y2 for b in boxes)]
        if crossed:
            _fail(a.name, f"the met4 joiner of {net} would cross that of {crossed[0]}")
        spans.append((net, min(b.y1 for b in boxes), max(b.y2 for b in boxes)))
        for b in boxes:
            top.box("met4", Box(b.x2 - STRIP, b.y1, x + DRIVE_LINE, b.y2))
        top.box("met4", Box(x, min(b.y1 for b in boxes), x + DRIVE_LINE, max(b.y2 for b in boxes)))
        x += DRIVE_LINE + CLEAR

    # plate labels on met3, or on the first link where there are no group lines
    if a.group_lines:
        for net in dict.fromkeys(u.plate for u in a.units):
            top.pin(net, "met3", lines[net][0])
    top.pin(a.dummy_net, "met3", Box(left_x - TAB / 2, strap.y1, left_x + TAB / 2, ring.y1))

    # both ends of every line, outside the strap, for the router
    for k, nets in enumerate(a.channels):
        for i, net in enumerate(nets):
            if not a.group_lines and net != a.dummy_net:
                continue
            line = lines[(k, i)]
            top.pin(net, "met3", Box(line.x1, line.y1, strap.x1, line.y2))
            top.pin(net, "met3", Box(strap.x2, line.y1, line.x2, line.y2))
    for side in strap_sides:
        top.pin(a.dummy_net, "met2", side)

    # netlist, unit by unit
    devices = [Capacitor(f"{u.group}_{u.index}", MODEL, u.drive, u.plate, s, s)
               for u in sorted(a.units, key=lambda u: (list(a.groups).index(u.group), u.index))]
    devices += [Capacitor(f"dummy_{k}", MODEL, a.dummy_net, a.dummy_net, s, s)
                for k in range(dummy_count)]
    ports = list(dict.fromkeys(
        [d.top for d in devices if d.top != a.dummy_net] + [d.bottom for d in devices if d.bottom != a.dummy_net]))
    return Generated(top, ports + [a.dummy_net], devices)


# b1/c1 array, top row first, with the p side outside and every row a palindrome
B1C1_MAP = [
    "c1p c1p b1p c1p c1p b1p c1p c1p b1p c1p c1p b1p c1p c1p",
    "c1n c1n b1n c1n c1n b1n c1n c1n b1n c1n c1n b1n c1n c1n",
    "c1n c1n b1n c1n c1n b1n c1n c1n b1n c1n c1n b1n c1n c1n",
    "c1p c1p b1p c1p c1p b1p c1p c1p b1p c1p c1p b1p c1p c1p",
]

B1C1 = dict(
    map=B1C1_MAP,
    groups={"b1p": {"plate": "b1p", "drive": "xp"}, "c1p": {"plate": "c1p", "drive": "xp"},
            "b1n": {"plate": "b1n", "drive": "xn"}, "c1n": {"plate": "c1n", "drive": "xn"}},
    channels=[["b1p", "c1p", "dummy", "b1n", "c1n"], ["c1n", "b1n", "dummy", "c1p", "b1p"]],
    unit=3.725,
)

# DAC checkerboard. Both rows see sump between two sumn lines, and dummy lines shield them.
DAC_MAP = [
    "dacp dacn dacp dacn dacp dacn dacp dacn",
    "dacn dacp dacn dacp dacn dacp dacn dacp",
]

DAC = dict(
    map=DAC_MAP,
    groups={"dacp": {"plate": "sump", "drive": [f"dacp{k}" for k in range(8)]},
            "dacn": {"plate": "sumn", "drive": [f"dacn{k}" for k in range(8)]}},
    channels=[["sumn", "dummy", "sump", "dummy", "sumn"]],
    unit=3.385,
)
