"""The kT/C figure of the design report (ECE 627 Project: Design of a High-Speed Delta-Sigma
A/D Converter), section IV.A, eq. (4), recomputed at the report's values, solved for the input
amplitude behind its 76.2 dB, and evaluated at the specification's 1.0 Vpp differential input.
V_IN is read as the differential peak amplitude and 4kT/CA as the in-band noise of both half
circuits over both clock phases."""

from __future__ import annotations

import math
import tomllib
from pathlib import Path

from resin.cells.common import ParameterError
from resin.sizing.table import Table

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

REPORT_CA = 660e-15
REPORT_B1 = 8 / 22
REPORT_C1 = 20 / 22
REPORT_OSR = 16
REPORT_TEMPERATURE = 300.0
REPORT_SNR_DB = 76.2

SPEC_AMPLITUDE = 0.5

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "sampler.limits.toml"
LIMIT_NAME = "ktc_snr"
COMMAND = "python -m resin.sizing"


class LimitsError(ValueError):
    pass


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"ktc: {name} must be a finite number, got {value!r}")
    if value <= 0:
        raise ParameterError(f"ktc: {name} = {value} must be positive")
    return float(value)


def _coefficient(name: str, value) -> float:
    value = _positive(name, value)
    if value > 1:
        raise ParameterError(f"ktc: {name} = {value} is a capacitor ratio to CA and must not "
                             f"exceed 1")
    return value


def in_band_noise(ca: float = REPORT_CA, b1: float = REPORT_B1, c1: float = REPORT_C1,
                  osr: float = REPORT_OSR, temperature: float = REPORT_TEMPERATURE) -> float:
    ca = _positive("ca", ca)
    b1 = _coefficient("b1", b1)
    c1 = _coefficient("c1", c1)
    osr = _positive("osr", osr)
    if osr < 1:
        raise ParameterError(f"ktc: osr = {osr} must be at least 1")
    temperature = _positive("temperature", temperature)
    return 4 * BOLTZMANN * temperature / ca * (1 / b1 + 1 / c1) / osr


def snr_db(amplitude: float = SPEC_AMPLITUDE, ca: float = REPORT_CA, b1: float = REPORT_B1,
           c1: float = REPORT_C1, osr: float = REPORT_OSR,
           temperature: float = REPORT_TEMPERATURE) -> float:
    amplitude = _positive("amplitude", amplitude)
    noise = in_band_noise(ca, b1, c1, osr, temperature)
    return 10 * math.log10(0.5 * amplitude ** 2 / noise)


def amplitude_for_snr(target_db: float = REPORT_SNR_DB, ca: float = REPORT_CA,
                      b1: float = REPORT_B1, c1: float = REPORT_C1, osr: float = REPORT_OSR,
                      temperature: float = REPORT_TEMPERATURE) -> float:
    if isinstance(target_db, bool) or not isinstance(target_db, (int, float)) \
            or not math.isfinite(target_db):
        raise ParameterError(f"ktc: target_db must be a finite number, got {target_db!r}")
    noise = in_band_noise(ca, b1, c1, osr, temperature)
    return math.sqrt(2 * noise * 10 ** (target_db / 10))


def capacitance_for_snr(target_db: float, amplitude: float = SPEC_AMPLITUDE,
                        b1: float = REPORT_B1, c1: float = REPORT_C1, osr: float = REPORT_OSR,
                        temperature: float = REPORT_TEMPERATURE) -> float:
    if isinstance(target_db, bool) or not isinstance(target_db, (int, float)) \
            or not math.isfinite(target_db):
        raise ParameterError(f"ktc: target_db must be a finite number, got {target_db!r}")
    amplitude = _positive("amplitude", amplitude)
    noise_at_one_farad = in_band_noise(1.0, b1, c1, osr, temperature)
    return noise_at_one_farad * 10 ** (target_db / 10) / (0.5 * amplitude ** 2)


def both_halves_shift_db() -> float:
    """SNR change when 4kT/CA is read as one half circuit's noise and the other half is added."""
    return -10 * math.log10(2)


def per_side_shift_db() -> float:
    """SNR change when V_IN is read as the amplitude of one side instead of the difference."""
    return -20 * math.log10(2)


def _read(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise LimitsError(f"ktc: limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"ktc: limits file {path} is not readable TOML ({error})") from None


def snr_limit(path: Path = LIMITS) -> float:
    rows = [row for row in _read(path).get("spec", []) if row.get("name") == LIMIT_NAME]
    if len(rows) != 1:
        raise LimitsError(f"ktc: {path} has {len(rows)} rows named {LIMIT_NAME}, expected one")
    minimum = rows[0].get("min")
    if isinstance(minimum, bool) or not isinstance(minimum, (int, float)):
        raise LimitsError(f"ktc: {LIMIT_NAME} in {path} has no numeric min, got {minimum!r}")
    return float(minimum)


def corner_temperatures(path: Path = LIMITS) -> dict[str, float]:
    corners = _read(path).get("corner", [])
    if not corners:
        raise LimitsError(f"ktc: {path} lists no corners")
    temperatures = {}
    for corner in corners:
        name = corner.get("name")
        temp = corner.get("temp")
        if not isinstance(name, str) or isinstance(temp, bool) \
                or not isinstance(temp, (int, float)):
            raise LimitsError(f"ktc: corner {corner!r} in {path} needs a name and a numeric temp")
        if name in temperatures:
            raise LimitsError(f"ktc: corner {name} appears twice in {path}")
        temperatures[name] = temp + ZERO_CELSIUS
    return temperatures


def worst_corner(snr_by_corner: dict[str, float]) -> tuple[str, float]:
    if not snr_by_corner:
        raise LimitsError("ktc: no corner figures to pick the worst from")
    name = min(snr_by_corner, key=snr_by_corner.__getitem__)
    return name, snr_by_corner[name]


def meets_limit(figure_db: float, limit_db: float) -> bool:
    return figure_db >= limit_db


def _verdict(figure_db: float, limit_db: float) -> str:
    return "met" if meets_limit(figure_db, limit_db) else "not met"


def tables(path: Path = LIMITS) -> list[Table]:
    limit = snr_limit(path)
    report_temperature = f"T = {REPORT_TEMPERATURE:g} K"
    amplitude = amplitude_for_snr(REPORT_SNR_DB)
    at_spec = snr_db(SPEC_AMPLITUDE)
    needed_ca = capacitance_for_snr(limit)

    figures = Table(
        "kT/C noise of eq. (4)", COMMAND,
        f"{report_temperature}, CA = {REPORT_CA * 1e15:g} fF, b1 = 8/22, c1 = 20/22, "
        f"OSR {REPORT_OSR}",
        ["figure", "value", "limit"],
        [["in-band noise, differential", f"{math.sqrt(in_band_noise()) * 1e6:.1f} uV rms", ""],
         ["input amplitude for the report's 76.2 dB", f"{amplitude:.3f} V differential peak", ""],
         ["SNR at 0.71 V differential peak", f"{snr_db(0.71):.2f} dB", ""],
         ["SNR at 1.0 Vpp differential (0.5 V peak)", f"{at_spec:.2f} dB",
          f">= {limit:g} dB, {_verdict(at_spec, limit)}"],
         [f"CA for {limit:g} dB at 1.0 Vpp differential", f"{needed_ca * 1e15:.0f} fF", ""]],
        ["The figures are eq. (4) of the design report (ECE 627 Project: Design of a High-Speed "
         "Delta-Sigma A/D Converter), section IV.A, with k = 1.380649e-23 J/K. We read V_IN as "
         "the differential peak amplitude and 4kT/CA as the differential noise of the whole "
         "circuit, which is kT/C on each of two phases in each of two half circuits with CA per "
         "side. The report's 76.2 dB then needs 0.71 V differential peak, which is larger than "
         "the 0.5 V the specification applies."])

    conventions = Table(
        "Differential conventions for eq. (4)", COMMAND,
        f"{report_temperature}, CA = {REPORT_CA * 1e15:g} fF, 1.0 Vpp differential",
        ["reading of eq. (4)", "V_IN", "shift", "SNR"],
        [["4kT/CA is both half circuits (used here)", f"{SPEC_AMPLITUDE:g} V", "0.00 dB",
          f"{at_spec:.2f} dB"],
         ["4kT/CA is one half circuit, the other half added", f"{SPEC_AMPLITUDE:g} V",
          f"{both_halves_shift_db():+.2f} dB", f"{at_spec + both_halves_shift_db():.2f} dB"],
         ["V_IN is one side against one half circuit's noise", f"{SPEC_AMPLITUDE / 2:g} V",
          f"{per_side_shift_db():+.2f} dB", f"{at_spec + per_side_shift_db():.2f} dB"]],
        ["Going from one side to the full circuit quadruples the signal power and doubles the "
         "noise power, so the differential circuit gains 3.01 dB over a single half circuit "
         "with the same CA."])

    temperatures = corner_temperatures(path)
    by_corner = {name: snr_db(SPEC_AMPLITUDE, temperature=kelvin)
                 for name, kelvin in temperatures.items()}
    worst_name, worst_snr = worst_corner(by_corner)
    corner_rows = [[name, f"{temperatures[name] - ZERO_CELSIUS:g} C", f"{snr:.2f} dB",
                    _verdict(snr, limit)] for name, snr in by_corner.items()]
    corners = Table(
        "kT/C SNR at the corner temperatures", COMMAND,
        f"the {len(temperatures)} corners of signoff/sampler.limits.toml, "
        f"CA = {REPORT_CA * 1e15:g} fF nominal",
        ["corner", "temperature", "SNR at 1.0 Vpp differential", f">= {limit:g} dB"],
        corner_rows,
        [f"The worst corner is {worst_name} at {worst_snr:.2f} dB. Only the temperature moves "
         "with the corner here. CA is held at its nominal value, so the low capacitor corner "
         "will lower these figures further."])

    return [figures, conventions, corners]
