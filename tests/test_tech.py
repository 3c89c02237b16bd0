from pathlib import Path

import pytest

from resin import tech as kit

CASES = Path(__file__).parent / "cases"


def test_layers_come_from_the_kit(sky130):
    assert sky130.layer("diff") == (65, 20)
    assert sky130.layer("met2", "label") == (69, 5)
    assert sky130.layer("lvtn") == (125, 44)


def test_rules_name_their_source(sky130):
    rule = sky130.rule("gate_width")
    assert rule.value == 0.42 and rule.name == "difftap.2"
    assert sky130.licon == 0.17


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load("nokit")


def test_kit_missing_under_pdk_root(tmp_path):
    with pytest.raises(kit.KitError, match="not installed"):
        kit.load("sky130A", pdk_root=tmp_path)


def test_garbled_layer_table_fails(tmp_path):
    table = tmp_path / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    table.parent.mkdir(parents=True)
    table.write_text((CASES / "garbled.lyp").read_text())
    with pytest.raises(kit.KitError, match="lacks"):
        kit.load("sky130A", pdk_root=tmp_path)


def test_unknown_layer_is_refused(sky130):
    with pytest.raises(kit.KitError, match="no layer"):
        sky130.layer("met9")
