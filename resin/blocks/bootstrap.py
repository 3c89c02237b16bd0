"""One bootstrapped input switch: the driver, its Cboot and the main switch in its own p-well."""

from __future__ import annotations

from resin.blocks.driver import Drawn, Part, Plan, Slot, draw
from resin.cells.common import ParameterError, need_count, need_number

CBOOT_UNITS = 15
SWITCH_WIDTH = 12.0
SWITCH_FINGER = 2.0

UPPER = [("gate", "out"), ("vdd",), ("link",), ("cascode",), ("in",), ("bulk",), ("vss",), ("top",), ("bottom",)]
LOWER = [("gate",), ("vdd",), ("link",), ("track",), ("hold",)]
PORTS = {"track": ("west", "lower"), "hold": ("west", "lower"), "vdd": ("west", "upper"),
         "vss": ("west", "upper"), "in": ("east", "upper"), "out": ("east", "upper"),
         "bulk": ("east", "upper")}


def plan(tech, name: str = "bootstrap", cboot_units=CBOOT_UNITS, switch_finger=SWITCH_FINGER) -> Plan:
    need_count(name, "cboot_units", cboot_units, 1)
    finger = need_number(name, "switch_finger", switch_finger, tech.rule("gate_width"))
    fingers = round(SWITCH_WIDTH / finger)
    if abs(fingers * finger - SWITCH_WIDTH) > 1e-6:
        raise ParameterError(f"{name}: switch_finger = {finger} um does not divide the "
                             f"{SWITCH_WIDTH:g} um of Mswitch into whole fingers")
    row = [
        Slot((("ring", "vss"),)),
        Part("Mlink_reset", "p", 0.42, 0.35, 1, d="link", g="track", s="vdd", body="vdd"),
        Slot((("trunk", "link"), ("trunk", "vdd"))),
        Part("Mlink_down", "n", 1.0, 0.15, 1, d="link", g="track", s="bottom", body="vss"),
        Part("Mpull_down", "n", 1.0, 0.15, 1, d="cascode", g="hold", s="vss", body="vss"),
        Part("Mbottom", "n", 2.0, 0.15, 1, d="bottom", g="hold", s="vss", body="vss"),
        Part("Mbulk_hold", "n", 1.0, 0.15, 1, d="bulk", g="hold", s="vss", body="vss"),
        Part("Mcharge", "p", 1.0, 0.35, 1, d="top", g="gate", s="vdd", body="top"),
        Part("Mlink", "p", 2.0, 0.35, 1, d="gate", g="link", s="top", body="top"),
        Slot((("trunk", "gate"),)),
        Part("Mcascode", "n", 1.0, 0.15, 1, d="gate", g="vdd", s="cascode", body="vss"),
        Part("Minput", "n", 2.0, 0.15, 1, d="in", g="gate", s="bottom", body="vss"),
    ]
    island = [
        Part("Mbulk_tie", "n", 1.0, 0.15, 1, d="bulk", g="gate", s="in", body="bulk"),
        Slot((("pwell", "bulk"), ("nring", "vdd"))),
        Part("Mswitch", "n", finger, 0.15, fingers, d="out", g="gate", s="in", body="bulk"),
    ]
    return Plan(name, row, UPPER, LOWER, PORTS, ("top", "bottom", "gate"), cboot_units, island)


def bootstrap(tech, name: str = "bootstrap", **params) -> Drawn:
    return draw(tech, plan(tech, name, **params))
