"""Guard ring check.

A guard ring is a merged tap polygon whose bounding box holds other diff, poly
or tap. It passes when it is one closed loop, with exactly one hole, no
narrower than the least tap width anywhere, and all that content lies inside
the hole. A tap polygon that holds nothing, such as a
well tap strip, is not a ring.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from resin.checks.gds import region

IMPLANTS = (("psdm", "p-tap"), ("nsdm", "n-tap"))


@dataclass
class Ring:
    kind: str
    box: db.DBox
    holes: int
    least_width: float | None
    problems: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems


def _point_to_segment(p: db.Point, a: db.Point, b: db.Point) -> float:
    dx, dy = b.x - a.x, b.y - a.y
    span = dx * dx + dy * dy
    t = 0.0 if span == 0 else max(0.0, min(1.0, ((p.x - a.x) * dx + (p.y - a.y) * dy) / span))
    return math.hypot(p.x - (a.x + t * dx), p.y - (a.y + t * dy))


def _segment_distance(e: db.Edge, f: db.Edge) -> float:
    if e.intersects(f):
        return 0.0
    return min(_point_to_segment(e.p1, f.p1, f.p2), _point_to_segment(e.p2, f.p1, f.p2),
               _point_to_segment(f.p1, e.p1, e.p2), _point_to_segment(f.p2, e.p1, e.p2))


def least_width(loop: db.Polygon) -> float:
    """Narrowest cross-section of a loop, in database units: least distance from hull to hole."""
    hull = list(loop.each_edge(0))
    hole = list(loop.each_edge(1))
    return min(_segment_distance(e, f) for e in hull for f in hole)


def find_rings(layout: db.Layout, top: db.Cell, tech) -> list[Ring]:
    dbu = layout.dbu
    tap = region(layout, top, tech, "tap").merged()
    body = region(layout, top, tech, "diff") + region(layout, top, tech, "poly")
    implants = {kind: region(layout, top, tech, name) for name, kind in IMPLANTS}

    narrowest = tech.rule("diff_width")
    rings = []
    for polygon in tap.each():
        this = db.Region(polygon)
        box = db.Region(polygon.bbox())
        content = (body + (tap - this)).overlapping(box)
        if content.is_empty():
            continue

        problems = []
        kinds = [kind for kind, implant in implants.items() if not (implant & this).is_empty()]
        if len(kinds) == 1:
            kind = kinds[0]
        else:
            kind = "untyped"
            problems.append("no implant over the tap" if not kinds else "both implants over the tap")

        holes = polygon.holes()
        width = None
        if holes != 1:
            problems.append(f"not one closed loop ({holes} holes)")
        else:
            width = least_width(polygon) * dbu
            if width < narrowest.value - 1e-9:
                problems.append(f"loop narrows to {width:.3f} um, below {narrowest}")
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
            outside = content - inside
            if not outside.is_empty():
                at = outside.bbox().to_dtype(dbu)
                problems.append(f"content outside the hole at {at.left:.3f} {at.bottom:.3f} um")
        rings.append(Ring(kind, polygon.bbox().to_dtype(dbu), holes, width, problems))
    return rings
