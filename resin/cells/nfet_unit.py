"""nfet_01v8_lvt unit: fingers with dummies on each side."""

from __future__ import annotations

from resin import tech as kit
from resin.cells.common import Generated, check_params, need_count, need_number, size_tag
from resin.cells.fingers import FingerPlan, draw_fingers
from resin.layout import Canvas

MODEL = "sky130_fd_pr__nfet_01v8_lvt"
DEFAULTS = {"w": 1.0, "l": 0.15, "fingers": 2, "dummies": 1, "contacts": 1}
PORTS = ["d", "g", "s", "b"]


def plan(tech, params: dict) -> FingerPlan:
    p = check_params("nfet_unit", params, DEFAULTS)
    return FingerPlan(
        polarity="n", model=MODEL,
        w=need_number("nfet_unit", "w", p["w"], tech.rule("gate_width")),
        l=need_number("nfet_unit", "l", p["l"], tech.rule("nmos_l")),
        fingers=need_count("nfet_unit", "fingers", p["fingers"], 1),
        dummies=need_count("nfet_unit", "dummies", p["dummies"], 0),
        contact_columns=need_count("nfet_unit", "contacts", p["contacts"], 1))


def cell_name(p: FingerPlan) -> str:
    return f"resin_nfet_w{size_tag(p.w)}_l{size_tag(p.l)}_f{p.fingers}_d{p.dummies}_c{p.contact_columns}"


def nfet_unit(tech=None, layout=None, **params) -> Generated:
    tech = tech or kit.load()
    p = plan(tech, params)
    canvas = Canvas.new(tech, cell_name(p), layout)
    devices, _ = draw_fingers(canvas, p)
    return Generated(canvas, list(PORTS), devices)
