"""Drawing in microns on the kit's layers, snapped to the manufacturing grid."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from resin.tech import GRID, Tech

DBU = 0.001


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 6)


def snap_down(value: float) -> float:
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)


def snap_up(value: float) -> float:
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def cut_positions(lo: float, hi: float, size: float, space: float) -> list[float]:
    """Lower edges of as many cuts as fit in [lo, hi], centred on the span."""
    count = int(math.floor((hi - lo + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = snap_down(lo + (hi - lo - used) / 2)
    return [round(start + i * (size + space), 6) for i in range(count)]


@dataclass
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def grown(self, d: float, dy: float | None = None) -> "Box":
        dy = d if dy is None else dy
        return Box(self.x1 - d, self.y1 - dy, self.x2 + d, self.y2 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    @property
    def width(self) -> float:
        return self.x2 - self.x1

    @property
    def height(self) -> float:
        return self.y2 - self.y1

    @property
    def centre(self) -> tuple[float, float]:
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)


# placement orientations: none, x into -x, y into -y, both
MIRRORS = {"": db.DTrans.R0, "x": db.DTrans.M90, "y": db.DTrans.M0, "xy": db.DTrans.R180}


@dataclass
class Pin:
    net: str
    layer: str
    box: Box


@dataclass
class Canvas:
    """One cell being drawn, with the pins it offers to the level above."""

    tech: Tech
    layout: db.Layout
    cell: db.Cell
    pins: list = field(default_factory=list)

    @classmethod
    def new(cls, tech: Tech, name: str, layout: db.Layout | None = None) -> "Canvas":
        if layout is None:
            layout = db.Layout()
            layout.dbu = DBU
        return cls(tech, layout, layout.create_cell(name))

    def _index(self, name: str, purpose: str) -> int:
        layer, datatype = self.tech.layer(name, purpose)
        return self.layout.layer(layer, datatype)

    def box(self, layer: str, box: Box, purpose: str = "drawing") -> Box:
        x1, y1, x2, y2 = (snap(v) for v in (box.x1, box.y1, box.x2, box.y2))
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} box {box}")
        self.cell.shapes(self._index(layer, purpose)).insert(
            db.DBox(x1, y1, x2, y2))
        return Box(x1, y1, x2, y2)

    def pin(self, net: str, layer: str, box: Box) -> None:
        self.pins.append(Pin(net, layer, box))

    def label(self, net: str, layer: str, box: Box) -> None:
        x, y = box.centre
        text = db.DText(net, db.DTrans(snap(x), snap(y)))
        self.cell.shapes(self._index(layer, "label")).insert(text)
        self.cell.shapes(self._index(layer, "pin")).insert(
            db.DBox(*(snap(v) for v in (box.x1, box.y1, box.x2, box.y2))))

    def text(self, net: str, layer: str, box: Box) -> None:
        """A label with no pin shape, for an inner net that is no port."""
        x, y = box.centre
        self.cell.shapes(self._index(layer, "label")).insert(db.DText(net, db.DTrans(snap(x), snap(y))))

    def place(self, child: "Canvas", dx: float = 0.0, dy: float = 0.0, mirror: str = "") -> None:
        """Place child with its origin at (dx, dy); mirror "x" turns x into -x first, "y" turns
        y into -y, and "xy" does both."""
        if mirror not in MIRRORS:
            raise ValueError(f"mirror is one of {', '.join(repr(m) for m in MIRRORS)}, got {mirror!r}")
        sx, sy = (-1 if "x" in mirror else 1), (-1 if "y" in mirror else 1)
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(),
                                           db.DTrans(MIRRORS[mirror], snap(dx), snap(dy))))
        for pin in child.pins:
            b = pin.box
            xs = sorted((sx * b.x1 + dx, sx * b.x2 + dx))
            ys = sorted((sy * b.y1 + dy, sy * b.y2 + dy))
            self.pins.append(Pin(pin.net, pin.layer, Box(xs[0], ys[0], xs[1], ys[1])))

    def bbox(self) -> Box:
        b = self.cell.dbbox()
        return Box(b.left, b.bottom, b.right, b.top)
