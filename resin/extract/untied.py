"""Capacitance of a block with its substrate kept apart from vss.

In the drawn block the p-taps tie the substrate to vss, so Magic folds the capacitance to the
substrate into vss together with the capacitance to the vss wires. Here the block is flattened as
for our own extraction, every p-tap on the substrate is taken out (taps in an n-well or over deep
n-well stay), and Magic extracts capacitance only. The substrate then comes out as its own node,
which Magic calls VSUBS.
"""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from resin import tech as kit
from resin.extract import ExtractError, flatten, rewrite, schematic_ports

TCL = Path(__file__).with_name("untied.tcl")
SUBSTRATE = "VSUBS"
MINUTES = 5


def untie(gds: Path, cell: str, out: Path, tech=None) -> float:
    """The block flattened with its substrate p-taps removed; the area taken out in um2."""
    tech = tech or kit.load()
    flatten(gds, cell, out)
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell(cell)

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name))))

    tap = region("tap")
    substrate_taps = (tap & region("psdm")) - region("nwell") - region("dnwell")
    if substrate_taps.is_empty():
        raise ExtractError(f"{cell} has no p-tap on the substrate, so there is nothing to untie")
    removed = substrate_taps.area() * layout.dbu ** 2

    # The regions read the layout lazily, so the kept taps are copied out before the layer is cleared.
    kept = [polygon.dup() for polygon in (tap - substrate_taps).each()]
    shapes = top.shapes(layout.layer(*tech.layer("tap")))
    shapes.clear()
    for polygon in kept:
        shapes.insert(polygon)
    layout.write(str(out))
    return removed


def extract(gds: Path, schematic: Path, cell: str, out: Path, work: Path) -> Path:
    work.mkdir(parents=True, exist_ok=True)
    flat = work / f"{cell}.untied.gds"
    untie(gds, cell, flat)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise ExtractError(f"the kit's magicrc {rc} is missing")
    raw = work / f"{cell}.untied.spice"
    raw.unlink(missing_ok=True)
    env = {**os.environ, "RESIN_GDS": str(flat.resolve()), "RESIN_CELL": cell, "RESIN_OUT": raw.name}
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(TCL.resolve())],
                             cwd=work, env=env, capture_output=True, text=True, timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic did not finish the extraction of {cell} in {MINUTES} minutes") from None
    (work / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "RESIN EXTRACTION DONE" not in run.stdout or not raw.is_file():
        raise ExtractError(f"Magic failed on {cell} (exit {run.returncode}); see {work / 'magic.log'}")
    text = rewrite(raw.read_text(), cell, schematic_ports(schematic.read_text(), cell))
    if not any(line.startswith("C") and SUBSTRATE in line.split()[1:3] for line in text.splitlines()):
        raise ExtractError(f"no capacitor reaches {SUBSTRATE}; the substrate of {cell} is still tied to a net")
    staged = out.with_name(f".{out.name}.new")
    out.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(f"* capacitance of {cell} with the substrate untied, written by python -m resin.extract.untied\n"
                      + text)
    os.replace(staged, out)
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m resin.extract.untied")
    parser.add_argument("gds", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("cell")
    parser.add_argument("out", type=Path)
    parser.add_argument("--work", type=Path, default=Path("build/untied/work"))
    args = parser.parse_args(argv)
    for path in (args.gds, args.schematic):
        if not path.is_file():
            print(f"untied: {path} is missing", file=sys.stderr)
            return 2
    try:
        out = extract(args.gds, args.schematic, args.cell, args.out, args.work)
    except ExtractError as error:
        print(f"untied: {error}", file=sys.stderr)
        return 1
    count = sum(1 for line in out.read_text().splitlines() if line.startswith("C"))
    print(f"{args.cell}: {count} capacitors, substrate on {SUBSTRATE}, in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
