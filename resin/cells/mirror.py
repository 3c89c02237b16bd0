"""Interdigitated 1:N current mirror with the reference units in the middle of the row.

The reference units (drain da) are spread evenly and symmetric about the
middle, the output units (drain db) fill the rest, and dummies close both ends.
All active gates join in one poly bar, and the level above diode-connects the
reference.
"""

from __future__ import annotations

import math

from resin import tech as kit
from resin.cells.common import Generated, ParameterError, need_count, size_tag
from resin.cells.fingers import draw_row, plan_units, unit_order_row
from resin.cells.pfet_unit import well_and_tap
from resin.layout import Canvas

DEFAULTS = {"polarity": "n", "w": 1.0, "l": 0.5, "ratio": 4, "units": 1, "fingers": 2,
            "dummies": 1, "contacts": 3}
PORTS = ["da", "db", "g", "s", "b"]


def unit_order(ratio: int, units: int) -> list[str]:
    """Drain net of each unit, left to right, for units reference units and ratio times as many outputs."""
    total = units * (ratio + 1)
    middle = (total - 1) / 2
    order = ["db"] * total
    for i in range(units):
        ideal = ratio / 2 + i * (ratio + 1)
        if ideal == middle and ideal != int(ideal):
            raise ParameterError(
                f"mirror: ratio = {ratio} with units = {units} has no order symmetric about "
                f"the middle; use an even number of reference units with an odd ratio")
        position = math.ceil(ideal) if ideal < middle else math.floor(ideal)
        order[position] = "da"
    return order


def mirror(tech=None, layout=None, **params) -> Generated:
    tech = tech or kit.load()
    plan, p = plan_units("mirror", tech, DEFAULTS, params)
    ratio = need_count("mirror", "ratio", p["ratio"], 1)
    units = need_count("mirror", "units", p["units"], 1)
    order = unit_order(ratio, units)

    name = (f"resin_{plan.polarity}mirror_w{size_tag(plan.w)}_l{size_tag(plan.l)}_r{ratio}"
            f"_u{units}_f{plan.fingers}_d{plan.dummies}_c{plan.contact_columns}")
    canvas = Canvas.new(tech, name, layout)
    row = unit_order_row(order, plan.fingers, plan.dummies)
    devices, diff = draw_row(canvas, plan, row)
    if plan.polarity == "p":
        well_and_tap(canvas, diff, both_ends=True, generator="mirror")
    return Generated(canvas, list(PORTS), devices)
