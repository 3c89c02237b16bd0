"""Our own flat RC extraction of a block: Magic's resistance extraction on every net but the
supplies and the switch wells, whose meshes carry no signal and make up most of the resistors.

The block's GDS is flattened with the labels of its subcells dropped, so that only the top cell's
port and probe labels name nets. Magic extracts it with the kit's rules, and the subcircuit is
written with the schematic's port order and with "__" between a net and its subnode, as in the
netlists that signoff writes.
"""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import klayout.db as db

TCL = Path(__file__).with_name("extract.tcl")
IGNORED = ("vss", "vdd", "well_p", "well_n")
MINUTES = 10


class ExtractError(RuntimeError):
    pass


def flatten(gds: Path, cell: str, out: Path) -> None:
    """The cell flattened into one, keeping only its own labels."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"{gds} has no cell {cell}")
    for child in layout.each_cell():
        if child.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            shapes = child.shapes(index)
            for text in [s for s in shapes.each() if s.is_text()]:
                shapes.erase(text)
    top.flatten(True)
    layout.write(str(out))


def schematic_ports(schematic: str, cell: str) -> list[str]:
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)\n(?!\+)", schematic, re.S | re.M | re.I)
    if not found:
        raise ExtractError(f"the schematic netlist has no subcircuit {cell}")
    return found.group(1).replace("\n+", " ").split()


def rewrite(extracted: str, cell: str, ports: list[str]) -> str:
    """The subcircuit with the schematic's port order; a net's subnodes as NET__tN and NET__nN."""
    lines = []
    for line in extracted.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    header = [k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ")]
    if len(header) != 1:
        raise ExtractError(f"Magic's netlist holds {len(header)} subcircuits named {cell}, not one")
    if not any(line.lower().startswith(".ends") for line in lines[header[0]:]):
        raise ExtractError(f"Magic's netlist of {cell} has no .ends; the extraction stopped short")
    offered = lines[header[0]].split()[2:]
    missing = [port for port in ports if port not in offered]
    if missing:
        raise ExtractError(f"ports {', '.join(missing)} of {cell} have no label in the layout")
    lines[header[0]] = f".subckt {cell} " + " ".join(ports)
    subnode = re.compile(r"(?<=\S)\.([tn]\d+)\b")
    out = [subnode.sub(r"__\1", line) if line[:1] in "RCX" else line for line in lines]
    return "\n".join(out) + "\n"


def extract(gds: Path, schematic: Path, cell: str, out: Path, work: Path) -> Path:
    work.mkdir(parents=True, exist_ok=True)
    flat = work / f"{cell}.flat.gds"
    flatten(gds, cell, flat)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise ExtractError(f"the kit's magicrc {rc} is missing")
    raw = work / f"{cell}.magic.spice"
    raw.unlink(missing_ok=True)
    env = {**os.environ, "RESIN_GDS": str(flat.resolve()), "RESIN_CELL": cell, "RESIN_OUT": raw.name,
           "RESIN_IGNORE": " ".join(IGNORED)}
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(TCL.resolve())],
                             cwd=work, env=env, capture_output=True, text=True, timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic did not finish the extraction of {cell} in {MINUTES} minutes") from None
    (work / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "RESIN EXTRACTION DONE" not in run.stdout or not raw.is_file():
        raise ExtractError(f"Magic failed on {cell} (exit {run.returncode}); see {work / 'magic.log'}")
    text = rewrite(raw.read_text(), cell, schematic_ports(schematic.read_text(), cell))
    staged = out.with_name(f".{out.name}.new")
    out.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(f"* own flat RC extraction of {cell}, written by python -m resin.extract\n" + text)
    os.replace(staged, out)
    return out
