"""nfet_01v8_lvt unit with dummies on each side; its bulk is tied by the ring or tap of the level above."""

from __future__ import annotations

from resin import tech as kit
from resin.cells.common import Generated, size_tag
from resin.cells.fingers import FingerPlan, draw_fingers, plan_fingers
from resin.layout import Canvas

MODEL = "sky130_fd_pr__nfet_01v8_lvt"
DEFAULTS = {"w": 1.0, "l": 0.15, "fingers": 2, "dummies": 1, "contacts": 1}
PORTS = ["d", "g", "s", "b"]


def plan(tech, params: dict) -> FingerPlan:
    return plan_fingers("nfet_unit", "n", MODEL, "nmos_l", tech, DEFAULTS, params)


def cell_name(p: FingerPlan) -> str:
    return f"resin_nfet_w{size_tag(p.w)}_l{size_tag(p.l)}_f{p.fingers}_d{p.dummies}_c{p.contact_columns}"


def nfet_unit(tech=None, layout=None, **params) -> Generated:
    tech = tech or kit.load()
    p = plan(tech, params)
    canvas = Canvas.new(tech, cell_name(p), layout)
    devices, _ = draw_fingers(canvas, p)
    return Generated(canvas, list(PORTS), devices)
