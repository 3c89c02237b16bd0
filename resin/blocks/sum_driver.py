"""The shared gate driver of the sum-side switches: the bootstrap driver with its input on vcm."""

from __future__ import annotations

from resin.blocks.driver import LOWER, PORTS, Drawn, Plan, draw, driver_row
from resin.cells.common import need_count

CBOOT_UNITS = 56

# each device's width and finger count, one finger for every device of the schematic
SIZES = {"Mlink_reset": (0.42, 1), "Mlink_down": (1.0, 1), "Mpull_down": (2.0, 2), "Mbottom": (2.0, 2),
         "Mcharge": (2.0, 1), "Mlink": (2.0, 2), "Mcascode": (2.0, 2), "Minput": (2.0, 4)}

UPPER = [("gate",), ("vdd",), ("link",), ("cascode",), ("in",), ("vss",), ("top",), ("bottom",)]


def plan(tech, name: str = "sum_driver", cboot_units=CBOOT_UNITS) -> Plan:
    need_count(name, "cboot_units", cboot_units, 1)
    ports = {**PORTS, "gate": ("east", "lower")}
    return Plan(name, driver_row(SIZES), UPPER, LOWER, ports, ("top", "bottom"), cboot_units)


def sum_driver(tech, name: str = "sum_driver", layout=None, **params) -> Drawn:
    return draw(tech, plan(tech, name, **params), layout)
