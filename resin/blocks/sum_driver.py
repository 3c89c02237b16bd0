"""The shared gate driver of the sum-side switches: the bootstrap driver with its input on vcm."""

from __future__ import annotations

from resin.blocks.driver import Drawn, Part, Plan, Slot, draw
from resin.cells.common import need_count

CBOOT_UNITS = 37

UPPER = [("gate",), ("vdd",), ("link",), ("cascode",), ("in",), ("vss",), ("top",), ("bottom",)]
LOWER = [("gate",), ("vdd",), ("link",), ("track",), ("hold",)]
PORTS = {"track": ("west", "lower"), "hold": ("west", "lower"), "vdd": ("west", "upper"),
         "vss": ("west", "upper"), "in": ("east", "upper"), "gate": ("east", "lower")}


def plan(tech, name: str = "sum_driver", cboot_units=CBOOT_UNITS) -> Plan:
    need_count(name, "cboot_units", cboot_units, 1)
    row = [
        Slot((("ring", "vss"),)),
        Part("Mlink_reset", "p", 0.42, 0.35, 1, d="link", g="track", s="vdd", body="vdd"),
        Slot((("trunk", "link"), ("trunk", "vdd"))),
        Part("Mlink_down", "n", 1.0, 0.15, 1, d="link", g="track", s="bottom", body="vss"),
        Part("Mpull_down", "n", 2.0, 0.15, 2, d="cascode", g="hold", s="vss", body="vss"),
        Part("Mbottom", "n", 2.0, 0.15, 2, d="bottom", g="hold", s="vss", body="vss"),
        Part("Mcharge", "p", 2.0, 0.35, 1, d="top", g="gate", s="vdd", body="top"),
        Part("Mlink", "p", 2.0, 0.35, 2, d="gate", g="link", s="top", body="top"),
        Slot((("trunk", "gate"),)),
        Part("Mcascode", "n", 2.0, 0.15, 2, d="gate", g="vdd", s="cascode", body="vss"),
        Part("Minput", "n", 2.0, 0.15, 4, d="in", g="gate", s="bottom", body="vss"),
    ]
    return Plan(name, row, UPPER, LOWER, PORTS, ("top", "bottom"), cboot_units)


def sum_driver(tech, name: str = "sum_driver", **params) -> Drawn:
    return draw(tech, plan(tech, name, **params))
