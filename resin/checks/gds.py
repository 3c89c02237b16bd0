"""Reading one GDS file down to its single top cell, with regions on the kit's layers."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db


class ReadError(RuntimeError):
    pass


def read_top(path: str | Path) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if not tops:
        raise ReadError(f"{path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise ReadError(f"{path}: has {len(tops)} top cells ({names}), the check needs exactly one")
    return layout, tops[0]


def layer_index(layout: db.Layout, tech, name: str, purpose: str = "drawing") -> int:
    return layout.layer(*tech.layer(name, purpose))


def region(layout: db.Layout, top: db.Cell, tech, name: str, purpose: str = "drawing") -> db.Region:
    return db.Region(top.begin_shapes_rec(layer_index(layout, tech, name, purpose)))
