"""Layers and drawing rules of the sky130A kit.

Layer numbers are read from the kit's own KLayout layer table, so a missing
kit is found at once. Each rule value below carries the rule name of the
SkyWater periphery rules, as the kit's KLayout deck (sky130A_mr.drc) and
Magic technology file (sky130A.tech) spell it.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130A",)


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rule:
    value: float
    name: str
    text: str

    def __str__(self) -> str:
        return f"{self.name}: {self.text} {self.value:g} um"


# diffusion and tap
_RULES = {
    "diff_width": Rule(0.15, "difftap.1", "minimum diff and tap width"),
    "gate_width": Rule(0.42, "difftap.2", "minimum width of diff forming a transistor"),
    "diff_space": Rule(0.27, "difftap.3", "minimum diff and tap spacing"),
    "nwell_pdiff": Rule(0.18, "difftap.8", "n-well enclosure of p diffusion"),
    "ndiff_nwell": Rule(0.34, "difftap.9", "n diffusion to n-well spacing"),
    "nwell_ntap": Rule(0.18, "difftap.10", "n-well enclosure of n-tap"),
    "ptap_nwell": Rule(0.13, "difftap.11", "p-tap to n-well spacing"),
    "nwell_width": Rule(0.84, "nwell.1", "minimum n-well width"),
    "nwell_space": Rule(1.27, "nwell.2a", "minimum n-well spacing"),
    "ntap_reach": Rule(15.0, "LU.3", "greatest p diffusion to n-tap distance"),
    # implants and threshold adjust
    "implant_width": Rule(0.38, "nsd.1", "minimum nsdm and psdm width"),
    "implant_diff": Rule(0.125, "nsd.5a", "implant enclosure of diff and tap"),
    "lvtn_width": Rule(0.38, "lvtn.1a", "minimum lvtn width"),
    "lvtn_gate": Rule(0.18, "lvtn.4b", "lvtn enclosure of gate"),
    # poly
    "poly_width": Rule(0.15, "poly.1a", "minimum poly width"),
    "poly_space": Rule(0.21, "poly.2", "minimum poly spacing"),
    "poly_diff": Rule(0.075, "poly.4", "field poly to diff spacing"),
    "diff_past_gate": Rule(0.25, "poly.7", "diff extension beyond gate"),
    "gate_endcap": Rule(0.13, "poly.8", "poly extension beyond diff"),
    "nmos_l": Rule(0.15, "poly.1a", "minimum nfet_01v8_lvt gate length"),
    "pmos_l": Rule(0.35, "sky130A.tcl lmin", "minimum pfet_01v8_lvt gate length"),
    # local interconnect contact
    "licon": Rule(0.17, "licon.1", "licon size"),
    "licon_space": Rule(0.17, "licon.2", "licon spacing"),
    "diff_licon": Rule(0.04, "licon.5a", "diff enclosure of licon"),
    "diff_licon_end": Rule(0.06, "licon.5c", "diff enclosure of licon in one direction"),
    "tap_licon_end": Rule(0.12, "licon.7", "tap enclosure of licon in one direction"),
    "poly_licon": Rule(0.05, "licon.8", "poly enclosure of licon"),
    "poly_licon_end": Rule(0.08, "licon.8a", "poly enclosure of licon in one direction"),
    "licon_gate": Rule(0.055, "licon.11", "diff licon to gate spacing"),
    "polycon_diff": Rule(0.19, "licon.14", "poly licon to diff spacing"),
    "polycon_pdiff": Rule(0.235, "licon.9", "poly licon to p diffusion spacing, with psdm.5a"),
    "npc_licon": Rule(0.1, "NPC grow", "npc enclosure of poly licon, as sky130A.tech grows it"),
    "npc_difflicon": Rule(0.09, "licon.4", "npc to diff licon spacing"),
    "npc_width": Rule(0.27, "npc.1", "minimum npc width"),
    # li1
    "li_width": Rule(0.17, "li.1", "minimum li1 width"),
    "li_space": Rule(0.17, "li.3", "minimum li1 spacing"),
    "li_licon_end": Rule(0.08, "li.5", "li1 enclosure of licon in one direction"),
    "li_area": Rule(0.0561, "li.6", "minimum li1 area (um2)"),
    # mcon and met1
    "mcon": Rule(0.17, "ct.1", "mcon size"),
    "mcon_space": Rule(0.19, "ct.2", "mcon spacing"),
    "m1_width": Rule(0.14, "m1.1", "minimum met1 width"),
    "m1_space": Rule(0.14, "m1.2", "minimum met1 spacing"),
    "m1_mcon": Rule(0.03, "m1.4", "met1 enclosure of mcon"),
    "m1_mcon_end": Rule(0.06, "m1.5", "met1 enclosure of mcon on two adjacent edges"),
    "m1_area": Rule(0.083, "m1.6", "minimum met1 area (um2)"),
    # via and met2
    "via": Rule(0.15, "via.1a", "via size"),
    "via_space": Rule(0.17, "via.2", "via spacing"),
    "m1_via": Rule(0.055, "via.4a", "met1 enclosure of via"),
    "m1_via_end": Rule(0.085, "via.5a", "met1 enclosure of via on two adjacent edges"),
    "m2_width": Rule(0.14, "m2.1", "minimum met2 width"),
    "m2_space": Rule(0.14, "m2.2", "minimum met2 spacing"),
    "m2_via": Rule(0.055, "m2.4", "met2 enclosure of via"),
    "m2_via_end": Rule(0.085, "m2.5", "met2 enclosure of via on two adjacent edges"),
    "m2_area": Rule(0.0676, "m2.6", "minimum met2 area (um2)"),
    # via2 and met3
    "via2": Rule(0.2, "via2.1a", "via2 size"),
    "via2_space": Rule(0.2, "via2.2", "via2 spacing"),
    "m2_via2": Rule(0.04, "via2.4", "met2 enclosure of via2"),
    "m2_via2_end": Rule(0.085, "via2.5", "met2 enclosure of via2 on two adjacent edges"),
    "m3_width": Rule(0.3, "m3.1", "minimum met3 width"),
    "m3_space": Rule(0.3, "m3.2", "minimum met3 spacing"),
    "m3_via2": Rule(0.065, "m3.4", "met3 enclosure of via2"),
    "m3_area": Rule(0.24, "m3.6", "minimum met3 area (um2)"),
    # via3 and met4
    "via3": Rule(0.2, "via3.1", "via3 size"),
    "via3_space": Rule(0.2, "via3.2", "via3 spacing"),
    "m3_via3": Rule(0.06, "via3.4", "met3 enclosure of via3"),
    "m3_via3_end": Rule(0.09, "via3.5", "met3 enclosure of via3 on two adjacent edges"),
    "m4_width": Rule(0.3, "m4.1", "minimum met4 width"),
    "m4_space": Rule(0.3, "m4.2", "minimum met4 spacing"),
    "m4_via3": Rule(0.065, "m4.3", "met4 enclosure of via3"),
    # via4 and met5, for the sampler's crossings over the summing wiring
    "via4": Rule(0.8, "via4.1", "via4 size"),
    "m4_via4": Rule(0.19, "via4.4", "met4 enclosure of via4"),
    "m5_width": Rule(1.6, "m5.1", "minimum met5 width"),
    "m5_space": Rule(1.6, "m5.2", "minimum met5 spacing"),
    "m5_via4": Rule(0.31, "m5.3", "met5 enclosure of via4"),
    "m4_area": Rule(0.24, "m4.4a", "minimum met4 area (um2)"),
    # MIM capacitor
    "capm_width": Rule(1.0, "capm.1", "minimum capm width"),
    "capm_space": Rule(0.84, "capm.2a", "minimum capm spacing"),
    "capm_plate_space": Rule(1.2, "capm.2b", "spacing of a met3 bottom plate to other met3"),
    "m3_capm": Rule(0.14, "capm.3", "met3 enclosure of capm"),
    "capm_via3": Rule(0.14, "capm.4", "capm enclosure of via3"),
    "capm_via3_space": Rule(0.14, "capm.5", "capm spacing to via3"),
    "capm_m3_space": Rule(0.5, "capm.11", "capm spacing to met3 not under it"),
    # deep n-well
    "dnwell_width": Rule(3.0, "dnwell.1", "minimum dnwell width"),
    "dnwell_space": Rule(6.3, "dnwell.2", "minimum dnwell spacing"),
    "dnwell_nwell_hole": Rule(1.03, "nwell.6", "dnwell enclosure of a hole in n-well"),
    "nwell_dnwell": Rule(0.4, "nwell.5a", "n-well enclosure of the dnwell edge"),
}

# layers drawn by RESIN, by the kit's names
_LAYERS = (
    ("nwell", "drawing"), ("diff", "drawing"), ("tap", "drawing"),
    ("psdm", "drawing"), ("nsdm", "drawing"), ("poly", "drawing"),
    ("lvtn", "drawing"), ("licon1", "drawing"), ("npc", "drawing"),
    ("li1", "drawing"), ("li1", "label"), ("mcon", "drawing"),
    ("met1", "drawing"), ("met1", "label"), ("met1", "pin"),
    ("via", "drawing"), ("met2", "drawing"), ("met2", "label"), ("met2", "pin"),
    ("via2", "drawing"), ("met3", "drawing"), ("met3", "label"), ("met3", "pin"),
    ("via3", "drawing"), ("met4", "drawing"), ("met4", "label"), ("met4", "pin"),
    ("via4", "drawing"), ("met5", "drawing"), ("met5", "label"), ("met5", "pin"),
    ("capm", "drawing"), ("dnwell", "drawing"), ("pwell", "drawing"),
)

GRID = 0.005


@dataclass(frozen=True)
class Track:
    layer: str
    direction: str      # preferred direction, "h" or "v"
    width: float


# Routing tracks share one pitch on every layer, so a via stack fits on any crossing. At
# 0.8 um the widest via2 landing on met3 (0.5 um, square so that it meets m3.6 alone) keeps
# m3.2 to the next track.
TRACK_PITCH = 0.8
TRACKS = (Track("met1", "h", 0.2), Track("met2", "v", 0.2), Track("met3", "h", 0.4))


@dataclass(frozen=True)
class Tech:
    name: str
    root: Path
    layers: dict
    rules: dict

    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        try:
            return self.layers[(name, purpose)]
        except KeyError:
            raise KitError(f"{self.name} has no layer {name}.{purpose}") from None

    def rule(self, key: str) -> Rule:
        return self.rules[key]

    def __getattr__(self, key: str) -> float:
        rules = self.__dict__.get("rules", {})
        if key in rules:
            return rules[key].value
        raise AttributeError(key)


def _read_layer_table(path: Path) -> dict:
    text = path.read_text()
    found = {}
    for name, purpose, layer, datatype in re.findall(
            r"<name>\s*([\w]+)\.(\w+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        found.setdefault((name, purpose), (int(layer), int(datatype)))
    return found


def load(kit: str = "sky130A", pdk_root: str | os.PathLike | None = None) -> Tech:
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not supported; RESIN draws for {', '.join(KITS)}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    table = root / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"
    if not table.is_file():
        raise KitError(f"kit {kit!r} is not installed: {table} is missing (PDK_ROOT={root.parent})")
    found = _read_layer_table(table)
    missing = [f"{n}.{p}" for n, p in _LAYERS if (n, p) not in found]
    if missing:
        raise KitError(f"kit {kit!r} layer table {table} lacks {', '.join(missing)}")
    return Tech(kit, root, {key: found[key] for key in _LAYERS}, dict(_RULES))
