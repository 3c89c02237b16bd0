import math
from pathlib import Path

import numpy as np
import pytest

from resin.cells.common import ParameterError
from resin.sizing import spice, switch
from resin.sizing.switch import Fit, SizingError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    corners = [spice.corner("tt"), spice.corner("ss_lv_cold")]
    return switch.study(corners, folder=tmp_path_factory.mktemp("sizing"))


# hand figures against the second simulations

@pytest.mark.parametrize("name", ["tt", "ss_lv_cold"])
def test_hand_ron_within_20_percent_of_the_sweep(study, name):
    result = study.results[name]
    assert len(result.hand) == len(result.swept) == switch.RANGE_POINTS
    assert switch.deviation(result.hand, result.swept) <= 0.20
    assert abs(result.sum_hand - result.sum_swept) / result.sum_swept <= 0.20
    assert abs(result.sum_hand_low - result.sum_swept_low) / result.sum_swept_low <= 0.20
    assert result.sum_swept_low > result.sum_swept
    # Ron rises towards the top of the range, where the drive is least
    assert result.swept[-1] > result.swept[0] and result.hand[-1] > result.hand[0]


def test_alpha_against_a_charge_sharing_transient(study, tmp_path):
    result = study.results["tt"]
    corner = result.parameters.corner
    units = study.sizes.cb_units
    cp = result.cp["total"]
    vin = switch.vcm(corner) + switch.SWING
    lines = [f"Xcb{k} top bottom {switch.MIM} w={study.sizes.unit_side:g} l={study.sizes.unit_side:g}"
             for k in range(units)]
    deck = (CASES / "bootstrap_charge.sp").read_text().format(
        header=spice.header(corner).rstrip(), vin=vin, cp=f"{cp:.6e}", vdd=corner.vdd, devices="\n".join(lines))
    gate = spice.simulate(deck, ["gate_v"], tmp_path)["gate_v"]
    assert gate / (corner.vdd + vin) == pytest.approx(result.alpha, rel=2e-3)
    assert result.alpha == pytest.approx(units * result.parameters.unit_c / (units * result.parameters.unit_c + cp))


def test_gate_share_of_cp_against_the_drawn_gate(study, tmp_path):
    result = study.results["tt"]
    corner, sizes = result.parameters.corner, study.sizes
    vin = switch.vcm(corner) + switch.SWING
    lumped = result.cp["total"] - result.cp["main switch gate"]
    lines = [f"Xcb{k} top bottom {switch.MIM} w={sizes.unit_side:g} l={sizes.unit_side:g}"
             for k in range(sizes.cb_units)]
    lines += [f"Vchannel channel 0 {vin}"]
    lines += [f"Xmain{k} channel gate channel channel {switch.NFET} w={sizes.main_finger:g} l={sizes.length:g} "
              f"{switch.diffusion(sizes.main_finger)}" for k in range(sizes.main_fingers)]
    deck = (CASES / "bootstrap_charge.sp").read_text().format(
        header=spice.header(corner).rstrip(), vin=vin, cp=f"{lumped:.6e}", vdd=corner.vdd, devices="\n".join(lines))
    gate = spice.simulate(deck, ["gate_v"], tmp_path)["gate_v"]
    assert gate / (corner.vdd + vin) == pytest.approx(result.alpha, rel=0.01)


def test_quarter_cb_at_ss_lv_cold(study):
    rows = {row["case"]: row for row in study.quarter["rows"]}
    full, quarter = rows["Cb"], rows["Cb/4"]
    assert quarter["cb"] == pytest.approx(full["cb"] / 4)
    assert full["alpha"] >= 0.9 > quarter["alpha"]
    assert quarter["drive"] < full["drive"]
    assert quarter["swept"] > 10 * full["swept"]
    assert switch.settles(full["tau"]) and not switch.settles(quarter["tau"])


def test_cb_holds_alpha_at_every_corner(study):
    assert all(result.alpha >= 0.9 for result in study.results.values())
    fewer = study.sizes.cb_units - 1
    assert any(switch.alpha(fewer * r.parameters.unit_c, r.cp["total"]) < 0.9 for r in study.results.values())


def test_hd3_formula_against_a_tracking_simulation():
    r0, r1, r2, c = 150.0, 60.0, 400.0, 1.08e-12
    amplitude, frequency = switch.SWING, switch.TONE
    offsets = np.linspace(-amplitude, amplitude, 11)
    hand = switch.hd3_dbc(offsets, r0 + r1 * offsets + r2 * offsets ** 2, c)

    # both sides of an RC tracking network, the resistance set by the input, fourth-order Runge-Kutta
    period, steps = 1 / frequency, 4096
    dt = period / steps
    def slope(t, v):
        x = amplitude * math.sin(2 * math.pi * frequency * t) * np.array([1.0, -1.0])
        return (x - v) / ((r0 + r1 * x + r2 * x ** 2) * c)
    v, record = np.zeros(2), []
    for n in range(3 * steps):
        t = n * dt
        k1 = slope(t, v)
        k2 = slope(t + dt / 2, v + dt / 2 * k1)
        k3 = slope(t + dt / 2, v + dt / 2 * k2)
        k4 = slope(t + dt, v + dt * k3)
        v = v + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if n >= 2 * steps:
            record.append(v[0] - v[1])
    spectrum = np.abs(np.fft.rfft(record))
    simulated = 20 * math.log10(spectrum[3] / spectrum[1])
    assert hand == pytest.approx(simulated, abs=0.5)


# limits, each with a case just past it

def test_alpha_just_below_the_limit_flags():
    assert switch.alpha_flag(0.9)
    assert not switch.alpha_flag(0.8999)


def test_settling_just_over_the_budget_flags():
    assert switch.settles(1.18e-9)
    assert not switch.settles(1.1801e-9)
    assert switch.settling(185.0, 1.08e-12, 280.0, 0.72e-12) == pytest.approx(0.4014e-9, rel=1e-3)


def test_hd3_just_over_the_budget_flags():
    assert switch.hd3_flag(-70.0)
    assert not switch.hd3_flag(-69.99)


def test_sweep_agreement_just_past_20_percent_flags():
    assert switch.agrees(switch.deviation([120.0], [100.0]))
    assert not switch.agrees(switch.deviation([120.1], [100.0]))
    assert not switch.agrees(switch.deviation([79.9], [100.0]))


# worst picks in both orders

def test_worst_picks_the_greatest_and_least_in_either_order():
    assert switch.worst({"tt": 0.2e-9, "ss_hot": 0.4e-9}) == ("ss_hot", 0.4e-9)
    assert switch.worst({"ss_hot": 0.4e-9, "tt": 0.2e-9}) == ("ss_hot", 0.4e-9)
    assert switch.worst({"ff_hot": 0.905, "tt": 0.92}, greatest=False) == ("ff_hot", 0.905)
    assert switch.worst({"tt": 0.92, "ff_hot": 0.905}, greatest=False) == ("ff_hot", 0.905)
    with pytest.raises(SizingError, match="no figures"):
        switch.worst({})


def test_cb_is_sized_on_the_worst_corner_in_either_order():
    light, heavy = (30e-15, 20e-15), (25e-15, 21e-15)
    assert switch.choose_cb_units([light, heavy]) == switch.choose_cb_units([heavy, light]) == 8
    assert switch.choose_cb_units([light]) == 6
    with pytest.raises(SizingError, match="no Cb up to"):
        switch.choose_cb_units([(1e-15, 20e-15)], most=8)


# hand formulas

def test_fit_recovers_a_known_curve():
    vth, a, b = 0.6, 400.0, -90.0
    drives = [0.9, 0.95, 1.0, 1.05, 1.1]
    rons = [(a + b * (d - vth)) / (d - vth) for d in drives]
    found = switch.fit(drives, [vth] * 5, rons)
    assert (found.vth, found.a, found.b) == pytest.approx((vth, a, b))
    assert found.ron(1.0, 4) == pytest.approx((a + b * 0.4) / 0.4 / 4)
    assert found.ron(0.55, 4) == math.inf


def test_fit_refuses_a_negative_or_near_threshold_curve():
    with pytest.raises(SizingError, match="not a positive figure"):
        switch.fit([0.9, 1.0, 1.1], [0.6] * 3, [-3000.0, -2000.0, -1500.0])
    with pytest.raises(SizingError, match="within 20 mV"):
        switch.fit([0.61, 1.0, 1.1], [0.6] * 3, [3000.0, 2000.0, 1500.0])


def test_drive_and_alpha():
    assert switch.drive(0.91, 1.08, 0.79) == pytest.approx(0.91 * 1.08 - 0.09 * 0.79)
    assert switch.alpha(240e-15, 24e-15) == pytest.approx(240 / 264)
    with pytest.raises(SizingError):
        switch.alpha(0.0, 20e-15)


def test_hd3_uses_the_even_part_only():
    offsets = np.linspace(-0.25, 0.25, 11)
    even = switch.hd3_dbc(offsets, 150 + 400 * offsets ** 2, 1e-12)
    assert switch.hd3_dbc(offsets, 150 + 80 * offsets + 400 * offsets ** 2, 1e-12) == pytest.approx(even)
    expected = 400 * 1e-12 * 2 * math.pi * switch.TONE * 0.25 ** 2 / 4
    assert even == pytest.approx(20 * math.log10(expected))
    # twice R2 is 6 dB more
    assert switch.hd3_dbc(offsets, 150 + 800 * offsets ** 2, 1e-12) == pytest.approx(even + 6.0206, abs=1e-3)
    with pytest.raises(SizingError, match="symmetrically"):
        switch.hd3_dbc(offsets + 0.01, 150 + 400 * offsets ** 2, 1e-12)
    with pytest.raises(SizingError, match="off somewhere"):
        switch.hd3_dbc(offsets, [math.inf] + [150.0] * 10, 1e-12)


def test_load_at_the_high_capacitor_corner():
    c_total, c_c1 = switch.load(35.1e-15)
    assert c_total == pytest.approx(1.081e-12, rel=1e-3)
    assert c_c1 == pytest.approx(0.702e-12, rel=1e-3)


# bad sizes and garbled figures

@pytest.mark.parametrize("field, value, message", [
    ("main_finger", 0.99, "main_finger = 0.99 um is below the 1 um finger floor"),
    ("sum_finger", 0.5, "sum_finger = 0.5 um is below the 1 um finger floor"),
    ("main_fingers", 0, "main_fingers must be a whole number"),
    ("cb_units", 2.5, "cb_units must be a whole number"),
    ("length", 0.14, "length = 0.14 um is below the nfet_01v8_lvt minimum"),
    ("wiring", -1e-15, "wiring = -1e-15 F must not be negative"),
])
def test_bad_sizes_are_refused(field, value, message):
    with pytest.raises(ParameterError, match=message):
        switch.Sizes(**{field: value})


def figures(**changes):
    values = {}
    for k in range(len(switch.MAIN_DRIVES)):
        values.update({f"main_vth_{k}": 0.6, f"main_ron_{k}": 400.0 / (0.5 + 0.05 * k) - 90,
                       f"sum_vth_{k}": 0.68, f"sum_ron_{k}": 400.0 / (0.45 + 0.03 * k) - 130})
    values.update(junction_c=3.7e-16, gate_q=3.8e-15, unit_c=3.0e-14)
    values.update(changes)
    return values


def test_read_parameters_of_a_plain_run():
    parameters = switch.read_parameters(spice.corner("tt"), figures(), switch.Sizes())
    assert parameters.unit_c == 3.0e-14
    assert parameters.gate_per_um > 0


@pytest.mark.parametrize("change, message", [
    ({"gate_q": -3.8e-15}, "gate capacitance reads"),
    ({"unit_c": -3.0e-14}, "MIM unit reads"),
    ({"junction_c": 0.0}, "junction capacitance reads"),
])
def test_read_parameters_refuses_figures_of_the_wrong_sign(change, message):
    with pytest.raises(SizingError, match=message):
        switch.read_parameters(spice.corner("tt"), figures(**change), switch.Sizes())


def test_read_parameters_refuses_a_missing_figure():
    values = figures()
    del values["unit_c"]
    with pytest.raises(SizingError, match="tt: the operating-point run gave no unit_c"):
        switch.read_parameters(spice.corner("tt"), values, switch.Sizes())


def test_decks_start_with_their_title_and_print_every_figure():
    corner, sizes = spice.corner("ss_lv_cold"), switch.Sizes()
    assert sorted(switch.parameter_deck(corner, sizes)[1]) == sorted(switch.parameter_names())
    for deck, names in (switch.parameter_deck(corner, sizes), switch.sweep_deck(corner, sizes, [0.93, 0.78])):
        assert deck.startswith("* ") and "ss_lv_cold" in deck.splitlines()[0]
        assert deck.rstrip().endswith(".end")
        for name in names:
            assert f"echo {name} = " in deck
    deck, _ = switch.sweep_deck(corner, sizes, [0.93])
    assert deck.count(f" {switch.NFET} w=2 ") == sizes.main_fingers + 2 * sizes.sum_fingers
    assert " m=" not in deck
