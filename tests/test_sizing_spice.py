import tomllib
from pathlib import Path

import pytest

from resin.sizing import spice, switch
from resin.sizing.spice import SpiceError

CASES = Path(__file__).parent / "cases"
LIMITS = Path(__file__).parents[1] / "signoff" / "sampler.limits.toml"


def test_corners_come_from_the_limits_file():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)["corner"]
    found = spice.corners()
    assert [c.name for c in found] == [entry["name"] for entry in table]
    low = spice.corner("ss_lv_cold")
    assert (low.process, low.vdd, low.temp, low.res, low.cap) == ("ss", 1.08, -40, "high", "high")
    assert spice.corner("tt").describe() == "tt, 1.2 V, 27 C"


def test_unknown_corner_and_garbled_limits_fail(tmp_path):
    with pytest.raises(SpiceError, match="no corner 'nocorner'"):
        spice.corner("nocorner")
    broken = tmp_path / "limits.toml"
    broken.write_text("[[corner]]\nname = \"tt\"\nprocess = \n")
    with pytest.raises(SpiceError, match="limits.toml"):
        spice.corners(broken)
    broken.write_text("[[corner]]\nname = \"odd\"\nprocess = \"ss\"\nvdd = 1.2\ntemp = 27\nres = \"high\"\n")
    with pytest.raises(SpiceError, match="res and cap corners only together"):
        spice.corners(broken)
    with pytest.raises(SpiceError, match="cannot read"):
        spice.corners(tmp_path / "absent.toml")


def test_nominal_corner_takes_the_kit_section():
    text = spice.header(spice.corner("tt"))
    assert text.splitlines()[0].endswith("sky130.lib.spice\" tt")
    assert ".temp 27" in text


def test_high_corner_swaps_the_res_and_cap_files():
    text = spice.header(spice.corner("ss_cold"))
    assert "parameters_fet_ss.spice" in text
    assert "parameters_cap_high.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert "_nom.spice" not in text and "typical" not in text
    for line in text.splitlines():
        if line.startswith(".include"):
            assert Path(line.split()[1].strip('"')).is_file()


def test_missing_kit_fails_before_ngspice(tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice ran without a kit")
    monkeypatch.setattr(spice.subprocess, "run", no_run)
    with pytest.raises(SpiceError, match="is not installed"):
        switch.measure(spice.corner("tt"), switch.Sizes(), pdk_root=tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="is not installed"):
        spice.header(spice.corner("ss_lv_cold"))


def test_kit_without_its_corner_files_fails(tmp_path):
    library = tmp_path / "sky130A" / spice.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".lib ss\n.include continuous/parameters_fet_ss.spice\n"
                       ".include continuous/parameters_res_nom.spice\n.endl ss\n")
    assert spice.header(spice.corner("tt"), pdk_root=tmp_path).startswith(".lib")
    with pytest.raises(SpiceError, match="parameters_fet_ss.spice is missing for corner ss_cold"):
        spice.header(spice.corner("ss_cold"), pdk_root=tmp_path)
    library.write_text(".lib tt\n.endl tt\n")
    with pytest.raises(SpiceError, match="has no section ss"):
        spice.header(spice.corner("ss_cold"), pdk_root=tmp_path)


def test_unknown_kit_name_fails():
    with pytest.raises(SpiceError, match="kit 'nokit' is not supported"):
        spice.header(spice.corner("tt"), kit="nokit")


def test_parse_reads_each_name_once():
    text = "Note: something\nmain_vth_0 = 0.608\n  unit_c = 3.0e-14 \nother = x\n"
    assert spice.parse(text, ["main_vth_0", "unit_c"]) == {"main_vth_0": 0.608, "unit_c": 3.0e-14}


@pytest.mark.parametrize("text, message", [
    ("main_vth_0 = 0.6\n", "no value printed for unit_c"),
    ("main_vth_0 = 0.6\nunit_c = 1\nunit_c = 1\n", "unit_c is printed twice"),
    ("main_vth_0 = 0.6o8\nunit_c = 1\n", "unreadable value '0.6o8'"),
    ("main_vth_0 =\nunit_c = 1\n", "unreadable value ''"),
    ("main_vth_0 = nan\nunit_c = 1\n", "not a finite number"),
    ("Error: no such vector\nmain_vth_0 = 0.6\nunit_c = 1\n", "no such vector"),
])
def test_parse_refuses_missing_repeated_and_garbled_values(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.parse(text, ["main_vth_0", "unit_c"])


def test_simulate_reads_a_deck(tmp_path):
    figures = spice.simulate((CASES / "one_figure_deck.sp").read_text(), ["own_plate_error_pct"], tmp_path)
    assert figures == {"own_plate_error_pct": 0.0}
    assert (tmp_path / "run.log").is_file()
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_simulate_fails_on_garbled_output():
    with pytest.raises(SpiceError, match="unreadable value '0.6o8'"):
        spice.simulate((CASES / "sizing_garbled_op.sp").read_text(), ["main_vth_0", "main_ron_0"])


def test_simulate_fails_on_ngspice_error():
    with pytest.raises(SpiceError, match="unknown subckt|status"):
        spice.simulate((CASES / "sizing_error_deck.sp").read_text(), ["main_vth_0"])


def test_simulate_fails_on_a_silent_deck():
    with pytest.raises(SpiceError, match="no value printed for own_plate_error_pct"):
        spice.simulate((CASES / "silent_deck.sp").read_text(), ["own_plate_error_pct"])


def test_simulate_fails_without_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.simulate((CASES / "one_figure_deck.sp").read_text(), ["own_plate_error_pct"])
