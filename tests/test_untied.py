import klayout.db as db
import pytest

from resin import tech as kit
from resin.extract import ExtractError
from resin.extract.untied import untie


def draw(path, ptap=True):
    """A p-tap on the substrate, an n-tap in an n-well and a p-tap over deep n-well, 1 um squares."""
    tech = kit.load()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")

    def box(name, x, size=1000):
        top.shapes(layout.layer(*tech.layer(name))).insert(db.Box(x, 0, x + size, size))

    if ptap:
        box("tap", 0)
        box("psdm", 0)
    box("nwell", 4000, 3000)
    box("tap", 5000)
    box("nsdm", 5000)
    box("dnwell", 10000, 3000)
    box("tap", 11000)
    box("psdm", 11000)
    layout.write(str(path))


def taps(path):
    tech = kit.load()
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("blk")
    region = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("tap"))))
    return sorted(polygon.bbox().left for polygon in region.each_merged())


def test_only_the_substrate_tap_goes(tmp_path):
    draw(tmp_path / "in.gds")
    removed = untie(tmp_path / "in.gds", "blk", tmp_path / "out.gds")
    assert removed == pytest.approx(1.0)
    assert taps(tmp_path / "out.gds") == [5000, 11000]


def test_a_block_without_substrate_taps_fails(tmp_path):
    draw(tmp_path / "in.gds", ptap=False)
    with pytest.raises(ExtractError, match="nothing to untie"):
        untie(tmp_path / "in.gds", "blk", tmp_path / "out.gds")


def test_a_missing_cell_fails(tmp_path):
    draw(tmp_path / "in.gds")
    with pytest.raises(ExtractError, match="no cell other"):
        untie(tmp_path / "in.gds", "other", tmp_path / "out.gds")
