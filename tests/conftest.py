import pytest

from resin import tech as kit


@pytest.fixture(scope="session")
def sky130():
    return kit.load("sky130A")
