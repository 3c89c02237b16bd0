from pathlib import Path

import klayout.db as db
import pytest

from resin.extract import ExtractError, extract, flatten, rewrite, schematic_ports

SCHEMATIC = """* two ports
.subckt blk a b
+ c
M1 a b c c nfet
.ends
"""

MAGIC = """* NGSPICE file created from blk.ext - technology: sky130A

.subckt blk c probe a
+ b
X0 a.t0 b.t1 c sky130_fd_pr__nfet_01v8_lvt ad=0 w=1 l=0.15
R0 a a.t0 4.2
R1 b.n3 b.t1 1.5
C0 a.t0 c 0.2f
.ends
"""


def test_ports_follow_the_schematic_and_subnodes_take_double_underscores():
    text = rewrite(MAGIC, "blk", schematic_ports(SCHEMATIC, "blk"))
    lines = text.splitlines()
    assert ".subckt blk a b c" in lines
    assert "R0 a a__t0 4.2" in lines
    assert "R1 b__n3 b__t1 1.5" in lines
    assert lines[-1] == ".ends"
    # the probe label stays an inner net
    assert not any(line.startswith(".subckt") and "probe" in line for line in lines)


def test_a_port_without_a_label_fails():
    with pytest.raises(ExtractError, match="ports d of blk have no label"):
        rewrite(MAGIC, "blk", ["a", "b", "c", "d"])


def test_a_netlist_cut_short_fails():
    with pytest.raises(ExtractError, match="no .ends"):
        rewrite(MAGIC.replace(".ends\n", ""), "blk", ["a", "b", "c"])


@pytest.mark.parametrize("text", ["* empty\n", MAGIC + MAGIC])
def test_none_or_two_subcircuits_fail(text):
    with pytest.raises(ExtractError, match="not one"):
        rewrite(text, "blk", ["a", "b", "c"])


def test_a_schematic_without_the_cell_fails():
    with pytest.raises(ExtractError, match="no subcircuit other"):
        schematic_ports(SCHEMATIC, "other")


def test_flattening_keeps_only_the_top_cells_labels(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("blk"), layout.create_cell("part")
    metal = layout.layer(68, 20)
    label = layout.layer(68, 5)
    child.shapes(metal).insert(db.Box(0, 0, 1000, 1000))
    child.shapes(label).insert(db.Text("in", db.Trans(500, 500)))
    top.shapes(label).insert(db.Text("a", db.Trans(500, 500)))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    gds = tmp_path / "blk.gds"
    layout.write(str(gds))
    flatten(gds, "blk", tmp_path / "flat.gds")
    flat = db.Layout()
    flat.read(str(tmp_path / "flat.gds"))
    texts = [s.text.string for s in flat.top_cell().shapes(flat.layer(68, 5)).each() if s.is_text()]
    assert texts == ["a"]
    assert flat.top_cell().name == "blk"
    with pytest.raises(ExtractError, match="no cell nope"):
        flatten(gds, "nope", tmp_path / "x.gds")


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    layout = db.Layout()
    layout.create_cell("blk")
    gds = tmp_path / "blk.gds"
    layout.write(str(gds))
    schematic = tmp_path / "blk.spice"
    schematic.write_text(SCHEMATIC)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ExtractError, match="magicrc"):
        extract(gds, schematic, "blk", tmp_path / "out.spice", tmp_path / "work")
