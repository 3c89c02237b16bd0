"""nfet_01v8_lvt unit in an isolated p-well over deep n-well.

The unit sits in a p-tap ring on net pwell, which ties the isolated p-well and is
the bulk of every finger. An n-tap ring on net nring closes the p-well off from
the substrate: its n-well reaches 1.03 um inside the dnwell edge and 0.4 um past
it. A p-tap ring on the substrate net (vss by default) goes round the whole, so
the substrate around the deep n-well has a tie of its own.
"""

from __future__ import annotations

from dataclasses import dataclass, replace

from resin import tech as kit
from resin.cells.common import Generated, ParameterError, check_params, need_number
from resin.cells.nfet_unit import nfet_unit
from resin.cells.nwell_ring import DEFAULTS as NRING_DEFAULTS
from resin.cells.nwell_ring import nwell_ring
from resin.cells.ptap_ring import DEFAULTS as PTAP_DEFAULTS
from resin.cells.ptap_ring import RING_CLEARANCE, ptap_ring
from resin.layout import Box, Canvas, snap_down, snap_up

DEFAULTS = {"device": {}, "size": None, "substrate": "vss"}
PWELL = "pwell"
NRING = "nring"


def _dnwell_box(generator: str, tech, least: Box, size) -> Box:
    if size is None:
        return least
    if not isinstance(size, (tuple, list)) or len(size) != 2:
        raise ParameterError(f"{generator}: size must be the dnwell's (width, height) in um, got {size!r}")
    width = need_number(generator, "size width", size[0])
    height = need_number(generator, "size height", size[1])
    floor = tech.rule("dnwell_width")
    if min(width, height) < floor.value - 1e-9:
        raise ParameterError(f"{generator}: size {width:g} x {height:g} um is below {floor}")
    if width < least.width - 1e-9 or height < least.height - 1e-9:
        raise ParameterError(
            f"{generator}: size {width:g} x {height:g} um does not reach {least.width:g} x {least.height:g} um, "
            f"the least dnwell that holds the device and its p-tap ring with the n-well ring inside "
            f"the dnwell edge ({tech.rule('dnwell_nwell_hole')}) and "
            f"{tech.rule('ptap_nwell')}")
    left = snap_down((width - least.width) / 2)
    bottom = snap_down((height - least.height) / 2)
    x1, y1 = least.x1 - left, least.y1 - bottom
    return Box(x1, y1, x1 + width, y1 + height)


@dataclass
class Island:
    """Where an isolated p-well and its rings were drawn: the dnwell, the top side of each
    ring (for ties from above) and the outer edge of the n-well ring."""

    dnwell: Box
    pwell_top: Box
    nring_top: Box
    outer: Box


def isolate(canvas: Canvas, core: Box, pwell_net: str, nring_net: str, size=None,
            generator: str = "deep_nwell") -> Island:
    """p-tap ring on pwell_net around core, the deep n-well under it and the n-well ring
    on nring_net astride the dnwell edge."""
    t = canvas.tech
    width = PTAP_DEFAULTS["width"]
    pwell_ring = ptap_ring(t, canvas.layout, name=f"{canvas.cell.name}_pwell", net=pwell_net, box=core)
    canvas.place(pwell_ring.canvas)
    ptap_outer = core.grown(width)

    # deep n-well, least or as asked
    least = ptap_outer.grown(t.ptap_nwell + t.dnwell_nwell_hole)
    dnwell = canvas.box("dnwell", _dnwell_box(generator, t, least, size))

    # n-well ring astride the dnwell edge
    hole = dnwell.grown(-t.dnwell_nwell_hole)
    ring_width = NRING_DEFAULTS["width"]
    band = t.dnwell_nwell_hole + t.nwell_dnwell
    well = snap_up((band - ring_width) / 2)
    inner = hole.grown(well)
    guard = nwell_ring(t, canvas.layout, name=f"{canvas.cell.name}_nring", net=nring_net,
                       box=inner, width=ring_width, well=well)
    canvas.place(guard.canvas)
    return Island(dnwell,
                  Box(ptap_outer.x1, core.y2, ptap_outer.x2, ptap_outer.y2),
                  Box(inner.x1 - ring_width, inner.y2, inner.x2 + ring_width, inner.y2 + ring_width),
                  hole.grown(2 * well + ring_width))


def deep_nwell(tech=None, layout=None, name: str | None = None, **params) -> Generated:
    tech = tech or kit.load()
    t = tech
    p = check_params("deep_nwell", params, DEFAULTS)
    if not isinstance(p["device"], dict):
        raise ParameterError(f"deep_nwell: device must be a dict of nfet_unit parameters, got {p['device']!r}")
    substrate = p["substrate"]
    if substrate is not None and (not isinstance(substrate, str) or not substrate.isidentifier()
                                  or substrate in (PWELL, NRING)):
        raise ParameterError(
            f"deep_nwell: substrate must be a plain net name other than {PWELL} and {NRING}, or None, "
            f"got {substrate!r}")

    canvas = Canvas.new(tech, name or "resin_deep_nwell", layout)

    # device and its p-well tie
    unit = nfet_unit(tech, canvas.layout, **p["device"])
    canvas.place(unit.canvas)
    core = unit.canvas.bbox().grown(RING_CLEARANCE)
    island = isolate(canvas, core, PWELL, NRING, p["size"])
    ports = ["d", "g", "s", PWELL, NRING]

    # Keep the substrate tie, so LVS sees pwell and the substrate as two nets and a
    # lost dnwell shows as a short. Without it a cell with no dnwell at all passes LVS.
    if substrate is not None:
        tie = ptap_ring(tech, canvas.layout, name=f"{canvas.cell.name}_{substrate}",
                        net=substrate, box=island.outer.grown(t.ptap_nwell))
        canvas.place(tie.canvas)
        ports.append(substrate)

    devices = [replace(device, b=PWELL) for device in unit.devices]
    return Generated(canvas, ports, devices)
