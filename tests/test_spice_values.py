import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
from spice_values import spice_value  # noqa: E402


@pytest.mark.parametrize("text,value", [
    ("40", 40.0), ("4.8e-16", 4.8e-16), ("25f", 25e-15), ("25fF", 25e-15), ("1.2meg", 1.2e6),
    ("3m", 3e-3), (".5u", 0.5e-6), ("-2k", -2e3), ("7a", 7e-18),
])
def test_values_with_their_suffix(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "4.8x-16", "f25", "1..2", "e5"])
def test_garbled_numbers_are_refused(text):
    with pytest.raises(ValueError, match="not a SPICE number"):
        spice_value(text)
