"""Blocks drawn from the cells and held by LVS to their xschem schematics; they write GDS only."""

from __future__ import annotations

import os
from pathlib import Path

from resin import tech as kit
from resin.blocks.bootstrap import bootstrap
from resin.blocks.sampler import sampler
from resin.blocks.sum_driver import sum_driver

BLOCKS = {"bootstrap": bootstrap, "sum_driver": sum_driver, "sampler": sampler}


def build(name: str, out: Path, tech=None, overrides: dict | None = None):
    if name not in BLOCKS:
        raise KeyError(f"no block {name!r}; RESIN draws {', '.join(BLOCKS)}")
    tech = tech or kit.load()
    drawn = BLOCKS[name](tech, name, **(overrides or {}))
    gds = out / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    staged = gds.with_name(f".{name}.new.gds")
    drawn.canvas.layout.write(str(staged))
    os.replace(staged, gds)
    return drawn
