"""Small guard rings and MIM arrays drawn with klayout.db for the check tests."""

from __future__ import annotations

import klayout.db as db

UNIT = 2.0
PLATE = 0.14
PITCH = 4.0
TRACK = 0.3
TRACK_PITCH = 0.4
VIA = 0.2
BUS = 0.6
BUS_PITCH = 1.2

# point-symmetric 8 x 7 core of b1 and c1 units, ringed by dummies
CODES = {"B": "b1p", "C": "c1p", "b": "b1n", "c": "c1n", "d": "dummy"}
CORE = [
    "C c C c B C c b",
    "C c C c B C c b",
    "C c C c B C c b",
    "C c B b b B c C",
    "b c C B c C c C",
    "b c C B c C c C",
    "b c C B c C c C",
]


def ringed_map(core: list[str]) -> list[list[str]]:
    width = len(core[0].split()) + 2
    rows = [["d"] * width]
    rows += [["d"] + row.split() + ["d"] for row in core]
    rows.append(["d"] * width)
    return [[CODES[code] for code in row] for row in rows]


def new_cell(name: str = "case") -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(layout: db.Layout, cell: db.Cell, tech, layer: str, box, purpose: str = "drawing") -> None:
    cell.shapes(layout.layer(*tech.layer(layer, purpose))).insert(db.DBox(*box))


def text(layout: db.Layout, cell: db.Cell, tech, layer: str, name: str, x: float, y: float,
         purpose: str = "label") -> None:
    cell.shapes(layout.layer(*tech.layer(layer, purpose))).insert(
        db.DText(name, db.DTrans(db.DVector(x, y))))


def ring_cell(tech, widths=(0.34, 0.34, 0.34, 0.34), gap: float = 0.0, implant: str = "psdm",
              corners_only: bool = False, content=(1.0, 1.0, 3.0, 2.0), name: str = "ring_case"):
    """A tap ring around the box (0, 0, 4, 3) holding one diff and one poly gate.

    widths are the left, bottom, right and top sides. gap shortens the left side
    from the top, and corners_only draws the sides so that they meet only at corners.
    """
    layout, cell = new_cell(name)
    left, bottom, right, top = widths
    x1, y1, x2, y2 = 0.0, 0.0, 4.0, 3.0
    span_x = (x1, x2) if corners_only else (x1 - left, x2 + right)
    sides = [
        (span_x[0], y1 - bottom, span_x[1], y1),
        (span_x[0], y2, span_x[1], y2 + top),
        (x1 - left, y1, x1, y2 - gap),
        (x2, y1, x2 + right, y2),
    ]
    for side in sides:
        draw(layout, cell, tech, "tap", side)
        if implant:
            draw(layout, cell, tech, implant, (side[0] - 0.125, side[1] - 0.125,
                                               side[2] + 0.125, side[3] + 0.125))

    # content
    cx1, cy1, cx2, cy2 = content
    draw(layout, cell, tech, "diff", content)
    middle = (cx1 + cx2) / 2
    draw(layout, cell, tech, "poly", (middle - 0.075, cy1 - 0.13, middle + 0.075, cy2 + 0.13))
    return layout, cell


def tap_strip_cell(tech):
    """A transistor with a well tap strip beside it and no ring."""
    layout, cell = new_cell("strip_case")
    draw(layout, cell, tech, "tap", (-1.0, 0.0, -0.66, 3.0))
    draw(layout, cell, tech, "nsdm", (-1.125, -0.125, -0.535, 3.125))
    draw(layout, cell, tech, "diff", (0.0, 1.0, 2.0, 2.0))
    draw(layout, cell, tech, "poly", (0.925, 0.87, 1.075, 2.13))
    return layout, cell


def capacitor_array(tech, rows: list[list[str]], moves: dict | None = None,
                    unlabelled: tuple = (), top_plate: bool = True, placed: bool = False,
                    name: str = "array_case"):
    """An array of capm units, one met3 plate each, joined per group by met2 tracks and a met3 bus.

    rows[r][c] names the group of the unit at column c and row r. moves maps (r, c)
    to a shift (dx, dy) of that unit in um. With placed, every capm and plate is an
    instance of one unit cell. Each column has one met2 track per
    group, under that group's plates, and each track ends on its group's met3 bus
    below the array, where the group's label sits.
    """
    layout, cell = new_cell(name)
    moves = moves or {}
    groups = sorted({group for row in rows for group in row})
    assert len(groups) * TRACK_PITCH <= UNIT + PLATE, "too many groups for one column"
    columns = len(rows[0])

    unit_cell = layout.create_cell("unit")
    draw(layout, unit_cell, tech, "capm", (0.0, 0.0, UNIT, UNIT))
    draw(layout, unit_cell, tech, "met3", (-PLATE, -PLATE, UNIT + PLATE, UNIT + PLATE))

    # units with their plates and top plate contacts
    reach = {}
    for r, row in enumerate(rows):
        for c, group in enumerate(row):
            dx, dy = moves.get((r, c), (0.0, 0.0))
            x, y = c * PITCH + dx, r * PITCH + dy
            if placed:
                cell.insert(db.DCellInstArray(unit_cell.cell_index(), db.DTrans(db.DVector(x, y))))
            else:
                draw(layout, cell, tech, "capm", (x, y, x + UNIT, y + UNIT))
                draw(layout, cell, tech, "met3", (x - PLATE, y - PLATE, x + UNIT + PLATE, y + UNIT + PLATE))
            if top_plate:
                middle = UNIT / 2
                draw(layout, cell, tech, "via3", (x + middle - VIA / 2, y + middle - VIA / 2,
                                                  x + middle + VIA / 2, y + middle + VIA / 2))

            # drop to the group's track in this column
            track_x = c * PITCH + 0.1 + groups.index(group) * TRACK_PITCH + TRACK / 2
            via_y = y + 0.3
            draw(layout, cell, tech, "via2", (track_x - VIA / 2, via_y - VIA / 2,
                                              track_x + VIA / 2, via_y + VIA / 2))
            key = (c, group)
            reach[key] = max(reach.get(key, via_y), via_y)

    # tracks down to the buses
    for (c, group), top in reach.items():
        index = groups.index(group)
        track_x = c * PITCH + 0.1 + index * TRACK_PITCH + TRACK / 2
        bus_y = -2.0 - index * BUS_PITCH
        draw(layout, cell, tech, "met2", (track_x - TRACK / 2, bus_y - BUS / 2,
                                          track_x + TRACK / 2, top + VIA / 2 + 0.1))
        draw(layout, cell, tech, "via2", (track_x - VIA / 2, bus_y - VIA / 2,
                                          track_x + VIA / 2, bus_y + VIA / 2))

    # buses and labels
    for index, group in enumerate(groups):
        bus_y = -2.0 - index * BUS_PITCH
        draw(layout, cell, tech, "met3", (-1.0, bus_y - BUS / 2, columns * PITCH, bus_y + BUS / 2))
        if group not in unlabelled:
            text(layout, cell, tech, "met3", group, -0.5, bus_y)

    # one met4 top plate over every unit
    if top_plate:
        draw(layout, cell, tech, "met4", (-0.5, -0.5, columns * PITCH, len(rows) * PITCH))
        text(layout, cell, tech, "met4", "top", 0.0, 0.0)
    if not placed:
        layout.delete_cell(unit_cell.cell_index())
    return layout, cell


def write(layout: db.Layout, path) -> str:
    layout.write(str(path))
    return str(path)


ROW = "ababa"


def row_array(layout: db.Layout, cell: db.Cell, tech, x: float, y: float, names=("a", "b"),
              moves: dict | None = None, label: str | None = "met3", pattern: str = ROW) -> None:
    """A row of capm units at x, y, common-centroid as drawn: the a units on plates joined by a
    met3 strip below the row, the b units by one above. moves shifts unit k by dx in um,
    and label puts each group's name on its strip (met3) or on a met2 pad tied to it (met2)."""
    moves = moves or {}
    columns = {"a": [], "b": []}
    for k, kind in enumerate(pattern):
        unit_x = x + k * PITCH + moves.get(k, 0.0)
        draw(layout, cell, tech, "capm", (unit_x, y, unit_x + UNIT, y + UNIT))
        plate_x = x + k * PITCH
        draw(layout, cell, tech, "met3", (plate_x - PLATE, y - PLATE, plate_x + UNIT + PLATE, y + UNIT + PLATE))
        columns[kind].append(plate_x)

    # strips joining each group's plates
    right = x + (len(pattern) - 1) * PITCH + UNIT
    for kind, name, low, high in (("a", names[0], y - 1.2, y - 0.7), ("b", names[1], y + UNIT + 0.7, y + UNIT + 1.2)):
        draw(layout, cell, tech, "met3", (x - PLATE, low, right + PLATE, high))
        for plate_x in columns[kind]:
            reach = (plate_x + 0.5, low, plate_x + 1.5, y) if kind == "a" else (plate_x + 0.5, y + UNIT, plate_x + 1.5, high)
            draw(layout, cell, tech, "met3", reach)
        middle = (low + high) / 2
        if label == "met3":
            text(layout, cell, tech, "met3", name, x, middle)
        elif label == "met2":
            draw(layout, cell, tech, "via2", (x - 0.1, middle - 0.1, x + 0.1, middle + 0.1))
            draw(layout, cell, tech, "met2", (x - 0.5, middle - 0.2, x + 0.2, middle + 0.2))
            text(layout, cell, tech, "met2", name, x - 0.3, middle)
