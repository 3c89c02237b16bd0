"""The cells RESIN builds, each a primitive in its guard ring with ports labelled on metal."""

from __future__ import annotations

import os
from pathlib import Path

from resin import tech as kit
from resin.cells.common import Generated
from resin.cells.nfet_unit import nfet_unit
from resin.cells.pfet_unit import pfet_unit
from resin.cells.ptap_ring import ptap_ring
from resin.layout import Canvas

RING_CLEARANCE = 0.55


def ringed(tech, name: str, unit_maker, unit_params: dict, ring_net: str) -> Generated:
    top = Canvas.new(tech, name)
    unit = unit_maker(tech, top.layout, **unit_params)
    top.place(unit.canvas)
    ring = ptap_ring(tech, top.layout, name=f"{name}_ring", net=ring_net,
                     box=unit.canvas.bbox().grown(RING_CLEARANCE))
    top.place(ring.canvas)

    labelled = set()
    for pin in top.pins:
        if pin.net not in labelled:
            top.label(pin.net, pin.layer, pin.box)
            labelled.add(pin.net)
    ports = list(unit.ports) + [n for n in ring.ports if n not in unit.ports]
    return Generated(top, ports, unit.devices)


# Three licon columns in every source and drain gave the least wiring loss of one
# to four columns after extraction (doc/unit_current.rst).
CELLS = {
    "nfet_u4": (nfet_unit, dict(w=1.0, l=0.15, fingers=4, dummies=1, contacts=3), "b"),
    "nfet_u8": (nfet_unit, dict(w=2.0, l=0.15, fingers=8, dummies=1, contacts=3), "b"),
    "pfet_u4": (pfet_unit, dict(w=1.0, l=0.35, fingers=4, dummies=1, contacts=3), "vss"),

    # corners of the parameter space, held to DRC, LVS and extraction only
    "nfet_min": (nfet_unit, dict(w=0.42, l=0.15, fingers=1, dummies=0, contacts=1), "b"),
    "nfet_odd": (nfet_unit, dict(w=1.37, l=0.18, fingers=5, dummies=2, contacts=2), "b"),
    "pfet_long": (pfet_unit, dict(w=0.42, l=1.0, fingers=3, dummies=2, contacts=1), "vss"),
    "pfet_wide": (pfet_unit, dict(w=3.0, l=0.35, fingers=1, dummies=0, contacts=4), "vss"),
}


def build(name: str, out: Path, tech=None, overrides: dict | None = None) -> Generated:
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}; RESIN builds {', '.join(CELLS)}")
    tech = tech or kit.load()
    maker, params, ring_net = CELLS[name]
    cell = ringed(tech, name, maker, {**params, **(overrides or {})}, ring_net)
    gds = out / "gds" / f"{name}.gds"
    spice = out / "spice" / f"{name}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)

    # write both views aside first, so a failed build leaves the old pair intact
    gds_new = gds.with_name(f".{name}.new.gds")
    spice_new = spice.with_name(f".{name}.new.spice")
    cell.canvas.layout.write(str(gds_new))
    spice_new.write_text(f"* {name}: written by resin.library from the cell's parameters\n"
                         + cell.subckt())
    os.replace(gds_new, gds)
    os.replace(spice_new, spice)
    return cell
