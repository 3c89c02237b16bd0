"""Differential pair in ABBA order with a common source and dummies at both ends.

Each of the four units is an even number of fingers around its own drain
columns, with neighbouring units sharing a source column. Both drain straps
span the same columns and every drain strip reaches the upper one; every unit
has its own poly gate strap and the same met1 drop across both gate buses, so
A and B carry equal wire on each terminal.
"""

from __future__ import annotations

from resin import tech as kit
from resin.cells.common import Generated, size_tag
from resin.cells.fingers import draw_row, plan_units, unit_order_row
from resin.cells.pfet_unit import well_and_tap
from resin.layout import Canvas

DEFAULTS = {"polarity": "n", "w": 1.0, "l": 0.5, "fingers": 2, "dummies": 1, "contacts": 3}
PORTS = ["da", "db", "ga", "gb", "s", "b"]
ORDER = ["da", "db", "db", "da"]
GATES = {"da": "ga", "db": "gb"}


def abba_pair(tech=None, layout=None, **params) -> Generated:
    tech = tech or kit.load()
    plan, _ = plan_units("abba_pair", tech, DEFAULTS, params)
    name = (f"resin_{plan.polarity}pair_abba_w{size_tag(plan.w)}_l{size_tag(plan.l)}"
            f"_f{plan.fingers}_d{plan.dummies}_c{plan.contact_columns}")
    canvas = Canvas.new(tech, name, layout)
    row = unit_order_row(ORDER, plan.fingers, plan.dummies, gate_of=GATES)
    devices, diff = draw_row(canvas, plan, row)
    if plan.polarity == "p":
        well_and_tap(canvas, diff, both_ends=True, generator="abba_pair")
    return Generated(canvas, list(PORTS), devices)
