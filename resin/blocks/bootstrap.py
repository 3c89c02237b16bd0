"""One bootstrapped input switch: the driver, its Cboot and the main switch in its own p-well."""

from __future__ import annotations

from resin.blocks.driver import LOWER, PORTS, Drawn, Part, Plan, Slot, draw, driver_row
from resin.cells.common import ParameterError, need_count, need_number

CBOOT_UNITS = 21
SWITCH_WIDTH = 12.0
SWITCH_FINGER = 2.0

# each device's width and finger count, one finger for every device of the schematic
SIZES = {"Mlink_reset": (0.42, 1), "Mlink_down": (1.0, 1), "Mpull_down": (1.0, 1), "Mbottom": (2.0, 1),
         "Mcharge": (1.0, 1), "Mlink": (2.0, 1), "Mcascode": (1.0, 1), "Minput": (2.0, 1)}

UPPER = [("gate", "out"), ("vdd",), ("link",), ("cascode", "drive_stack"), ("in",), ("sense",),
         ("bottom_drive",), ("bulk",), ("vss",), ("top",), ("bottom",)]
LOWER_OWN = [("sense",), ("bottom_drive",)]


def plan(tech, name: str = "bootstrap", cboot_units=CBOOT_UNITS, switch_finger=SWITCH_FINGER) -> Plan:
    need_count(name, "cboot_units", cboot_units, 1)
    finger = need_number(name, "switch_finger", switch_finger, tech.rule("gate_width"))
    fingers = round(SWITCH_WIDTH / finger)
    if abs(fingers * finger - SWITCH_WIDTH) > 1e-6:
        raise ParameterError(f"{name}: switch_finger = {finger:g} um does not divide the "
                             f"{SWITCH_WIDTH:g} um of Mswitch into whole fingers")

    # the drive of Mbottom and Mbulk_hold, which waits for the boosted gate to fall
    vdd_pfets = (
        Part("Mdrive_track_p", "p", 1.0, 0.35, 1, d="drive_stack", g="track", s="vdd", body="vdd"),
        Part("Mdrive_sense_p", "p", 1.0, 0.35, 1, d="bottom_drive", g="sense", s="drive_stack", body="vdd"),
    )
    vss_nfets = (
        Part("Mbulk_hold", "n", 1.0, 0.15, 1, d="bulk", g="bottom_drive", s="vss", body="vss"),
        Part("Mdrive_track_n", "n", 0.42, 0.15, 1, d="bottom_drive", g="track", s="vss", body="vss"),
        Part("Mdrive_sense_n", "n", 0.42, 0.15, 1, d="bottom_drive", g="sense", s="vss", body="vss"),
        Part("Msense", "n", 0.42, 0.15, 1, d="gate", g="vdd", s="sense", body="vss"),
    )
    row = driver_row(SIZES, vdd_pfets, vss_nfets, trunks=("sense", "bottom_drive"),
                     nets={"Mbottom": {"g": "bottom_drive"}})

    island = [
        Part("Mbulk_tie", "n", 1.0, 0.15, 1, d="bulk", g="gate", s="in", body="bulk"),
        Slot((("pwell", "bulk"), ("nring", "vdd"))),
        Part("Mswitch", "n", finger, 0.15, fingers, d="out", g="gate", s="in", body="bulk"),
    ]
    ports = {**PORTS, "out": ("east", "upper"), "bulk": ("east", "upper")}
    return Plan(name, row, UPPER, LOWER + LOWER_OWN, ports, ("top", "bottom", "gate"), cboot_units, island)


def bootstrap(tech, name: str = "bootstrap", layout=None, **params) -> Drawn:
    return draw(tech, plan(tech, name, **params), layout)
