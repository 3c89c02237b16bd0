import pytest

from resin.sizing.table import Table


def test_table_names_its_command_and_corners():
    text = Table("Ron", "python -m resin.sizing", "tt and ss_lv_cold", ["corner", "ohm"],
                 [["tt", "120"], ["ss_lv_cold", "185"]], ["Ron at the top of the range."]).rst()
    assert text.startswith("Ron\n---\n")
    assert "Made by ``python -m resin.sizing`` at tt and ss_lv_cold." in text
    assert "   * - ss_lv_cold\n     - 185" in text
    assert text.rstrip().endswith("Ron at the top of the range.")


def test_row_of_the_wrong_width_is_refused():
    with pytest.raises(ValueError, match="2 cells for 3 columns"):
        Table("t", "cmd", "tt", ["a", "b", "c"], [["1", "2"]])
