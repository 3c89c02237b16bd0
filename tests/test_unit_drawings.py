import hashlib
import json
from pathlib import Path

import klayout.db as db
import pytest

from resin.library import build

CASES = json.loads((Path(__file__).parent / "cases" / "unit_cells.json").read_text())


def digest(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def layer_digests(cell) -> dict:
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        texts = sorted(f"{s.text.string}@{s.text.x},{s.text.y}"
                       for s in cell.shapes(index).each() if s.is_text())
        if shapes.is_empty() and not texts:
            continue
        polygons = ";".join(sorted(str(p) for p in shapes.each()))
        found[f"{info.layer}/{info.datatype}"] = digest(polygons + "|" + ";".join(texts))
    return found


# Digests of the unit cells as drawn at commit e8b4d45, before the finger row
# was shared with the mirror and the pair.
@pytest.mark.parametrize("name", sorted(CASES))
def test_unit_cell_draws_as_before(sky130, tmp_path, name):
    build(name, tmp_path, sky130)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{name}.gds"))
    assert layer_digests(layout.top_cell()) == CASES[name]["layers"]
    assert digest((tmp_path / "spice" / f"{name}.spice").read_text()) == CASES[name]["spice"]


def test_an_added_shape_changes_the_digest(sky130, tmp_path):
    build("nfet_u4", tmp_path, sky130)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "nfet_u4.gds"))
    top = layout.top_cell()
    met1 = layout.find_layer(db.LayerInfo(*sky130.layer("met1")))
    top.shapes(met1).insert(db.Box(0, 0, 140, 5))
    assert layer_digests(top) != CASES["nfet_u4"]["layers"]
