import math
import tomllib
from pathlib import Path

import pytest

from resin.cells.common import ParameterError
from resin.sizing import ktc
from resin.sizing.table import Table

CASES = Path(__file__).parent / "cases"


def test_report_figure_needs_an_amplitude_near_071_volt():
    assert ktc.amplitude_for_snr(76.2) == pytest.approx(0.71, abs=0.005)


def test_twice_ca_moves_the_snr_by_3_db():
    assert ktc.snr_db(ca=2 * 660e-15) - ktc.snr_db(ca=660e-15) == pytest.approx(3.0, abs=0.02)
    assert ktc.snr_db(ca=660e-15) - ktc.snr_db(ca=2 * 660e-15) == pytest.approx(-3.0, abs=0.02)


def test_snr_at_the_specification_input_against_a_written_out_sum():
    # 4 * 1.380649e-23 * 300 / 660e-15 = 2.5103e-8 V2, times 2.75 + 1.1, over 16
    noise = 2.5103e-8 * 3.85 / 16
    assert ktc.in_band_noise() == pytest.approx(noise, rel=1e-4)
    assert ktc.snr_db(0.5) == pytest.approx(10 * math.log10(0.125 / noise), abs=0.001)
    assert ktc.snr_db(0.5) == pytest.approx(73.16, abs=0.01)


def test_noise_is_kt_over_c_of_every_sampling_event():
    kt = 1.380649e-23 * 300
    halves, phases = 2, 2
    per_event = kt / (8 / 22 * 660e-15) + kt / (20 / 22 * 660e-15)
    assert ktc.in_band_noise() == pytest.approx(halves * phases * per_event / 16, rel=1e-12)


def test_amplitude_and_capacitance_invert_the_snr():
    assert ktc.amplitude_for_snr(ktc.snr_db(0.37)) == pytest.approx(0.37, rel=1e-12)
    assert ktc.capacitance_for_snr(ktc.snr_db(0.5, ca=900e-15), 0.5) == \
        pytest.approx(900e-15, rel=1e-12)
    assert ktc.snr_db(0.5, ca=ktc.capacitance_for_snr(76.0)) == pytest.approx(76.0, abs=1e-9)


def test_convention_shifts():
    assert ktc.both_halves_shift_db() == pytest.approx(-3.01, abs=0.005)
    assert ktc.per_side_shift_db() == pytest.approx(-6.02, abs=0.005)
    assert ktc.snr_db(0.25) - ktc.snr_db(0.5) == pytest.approx(ktc.per_side_shift_db())
    assert ktc.snr_db(0.5, ca=330e-15) - ktc.snr_db(0.5) == pytest.approx(
        ktc.both_halves_shift_db())


def test_hotter_corner_is_noisier():
    assert ktc.snr_db(0.5, temperature=398.15) - ktc.snr_db(0.5, temperature=300) == \
        pytest.approx(-10 * math.log10(398.15 / 300))


@pytest.mark.parametrize("name, arguments", [
    ("ca", {"ca": 0}),
    ("ca", {"ca": -660e-15}),
    ("b1", {"b1": 1.5}),
    ("c1", {"c1": 0}),
    ("osr", {"osr": 0.5}),
    ("temperature", {"temperature": -1}),
    ("amplitude", {"amplitude": "0.5"}),
    ("amplitude", {"amplitude": float("nan")}),
])
def test_bad_parameter_is_named(name, arguments):
    with pytest.raises(ParameterError, match=f"ktc: {name} "):
        ktc.snr_db(**arguments)


def test_bad_target_is_named():
    with pytest.raises(ParameterError, match="target_db"):
        ktc.amplitude_for_snr(float("inf"))
    with pytest.raises(ParameterError, match="target_db"):
        ktc.capacitance_for_snr(None)


def test_limit_just_past_either_side():
    limit = ktc.snr_limit(CASES / "ktc_two_corners.toml")
    assert limit == 76
    assert not ktc.meets_limit(limit - 0.01, limit)
    assert ktc.meets_limit(limit, limit)
    assert ktc.meets_limit(limit + 0.01, limit)


def test_worst_corner_in_both_orders():
    assert ktc.worst_corner({"hot": 71.9, "warm": 73.2}) == ("hot", 71.9)
    assert ktc.worst_corner({"warm": 73.2, "hot": 71.9}) == ("hot", 71.9)
    with pytest.raises(ktc.LimitsError, match="no corner"):
        ktc.worst_corner({})


@pytest.mark.parametrize("case", ["ktc_two_corners.toml", "ktc_hot_first.toml"])
def test_tables_name_the_hot_corner_whichever_comes_first(case):
    corners = ktc.tables(CASES / case)[2]
    assert corners.notes[0].startswith("The worst corner is hot at 71.93 dB.")


def test_corner_table_flags_a_limit_just_above_the_figure(tmp_path):
    text = (CASES / "ktc_two_corners.toml").read_text()
    warm = ktc.snr_db(0.5, temperature=300.15)
    for limit, verdict in [(warm + 0.01, "not met"), (warm - 0.01, "met")]:
        limits = tmp_path / "limits.toml"
        limits.write_text(text.replace("min = 76", f"min = {limit!r}"))
        rows = {row[0]: row[3] for row in ktc.tables(limits)[2].rows}
        assert rows == {"warm": verdict, "hot": "not met"}


def test_tables_read_every_corner_of_the_sampler():
    with open(ktc.LIMITS, "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    made = ktc.tables()
    assert all(isinstance(table, Table) for table in made)
    assert all(table.command == "python -m resin.sizing" for table in made)
    assert [row[0] for row in made[2].rows] == names
    figures = {row[0]: row[1] for row in made[0].rows}
    assert figures["input amplitude for the report's 76.2 dB"] == "0.710 V differential peak"
    assert figures["SNR at 1.0 Vpp differential (0.5 V peak)"] == "73.16 dB"
    assert "eq. (4)" in made[0].rst()


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "is missing"),
    ("ktc_garbled.toml", "not readable TOML"),
    ("ktc_no_row.toml", "0 rows named ktc_snr"),
    ("ktc_text_temperature.toml", "numeric temp"),
])
def test_missing_or_garbled_limits_fail(case, message):
    with pytest.raises(ktc.LimitsError, match=message):
        ktc.tables(CASES / case)


def test_repeated_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((CASES / "ktc_two_corners.toml").read_text().replace('"hot"', '"warm"'))
    with pytest.raises(ktc.LimitsError, match="warm appears twice"):
        ktc.corner_temperatures(limits)
