"""Renders a block's GDS to a PNG with the kit's layer colours, for the design notes."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from resin import tech as kit

# drawn layers only, so that implants and wells do not wash the picture out
SHOWN = ("nwell", "dnwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "capm", "met4", "met5")


def render(gds: Path, png: Path, width: int = 1000) -> None:
    tech = kit.load()
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(tech.root / "libs.tech" / "klayout" / "tech" / f"{tech.name}.lyp"))
    shown = {tech.layer(name) for name in SHOWN}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        it.next()
    view.max_hier()
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m resin.blocks.picture")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"picture: {args.gds} is missing", file=sys.stderr)
        return 2
    render(args.gds, args.png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
