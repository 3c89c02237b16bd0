import math
import sys
from pathlib import Path

import numpy as np
import post_scripts
import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import hold_post  # noqa: E402

ANGLE = 2 * np.pi * 31 * np.arange(1024) / 1024


def log(ac=-113.5, extra=""):
    return f"Note: Simulation executed from .control section\nac_feedthrough_db = {ac}\n{extra}"


def table(input_values, inside, times=None):
    times = 400e-9 + 3.125e-9 * np.arange(len(inside)) if times is None else times
    rows = ["time input inside"]
    rows += [f"{t:.10e} {x:.10e} {y:.10e}" for t, x, y in zip(times, input_values, inside)]
    return "\n".join(rows) + "\n"


def record(level_db=-113.5, phase=90.0, spurs=None, amplitude=0.5, offset=2e-7):
    """Input tone and in-side plates at level_db below it, with extra bins as {bin: dB}."""
    start = 0.4
    input_values = amplitude * np.sin(ANGLE + start)
    inside = offset + amplitude * 10 ** (level_db / 20) * np.sin(ANGLE + start + math.radians(phase))
    for k, level in (spurs or {}).items():
        inside += amplitude * 10 ** (level / 20) * np.sin(k / 31 * ANGLE)
    return table(input_values, inside)


def extra_field(text):
    lines = text.splitlines()
    lines[5] += " 0.1"
    return "\n".join(lines) + "\n"


def common(level_db=-250.0):
    return table(np.zeros(1024), 0.5 * 10 ** (level_db / 20) * np.sin(ANGLE))


def run_post(tmp_path, text=None, main=None, shared=None):
    for name, content in (("hold_record.txt", main), ("hold_common.txt", shared)):
        if content is not None:
            (tmp_path / name).write_text(content)
    return post_scripts.run_post("hold_post.py", tmp_path, text)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_known_level_and_phase(tmp_path):
    values = figures(run_post(tmp_path, log(-113.5), record(-113.5, 90.0), common(-250.0)))
    assert values["feedthrough_db"] == pytest.approx(-113.5, abs=0.001)
    assert values["phase_deg"] == pytest.approx(90.0, abs=0.1)
    assert values["floor_db"] == pytest.approx(-250.0, abs=0.1)
    assert values["input_v"] == pytest.approx(0.5, abs=1e-5)
    assert values["ac_difference_db"] == pytest.approx(0.0, abs=0.001)


def test_opposite_phase_reads_near_180(tmp_path):
    values = figures(run_post(tmp_path, log(), record(-100.0, 180.0), common()))
    assert abs(values["phase_deg"]) == pytest.approx(180.0, abs=0.1)


def test_difference_to_the_small_signal_figure_has_its_sign(tmp_path):
    values = figures(run_post(tmp_path, log(-108.5), record(-110.9), common()))
    assert values["ac_difference_db"] == pytest.approx(-2.4, abs=0.001)


@pytest.mark.parametrize("level,past", [(-59.99, True), (-60.01, False)])
def test_figure_either_side_of_the_limit(tmp_path, level, past):
    values = figures(run_post(tmp_path, log(level), record(level), common()))
    assert values["feedthrough_db"] == pytest.approx(level, abs=0.001)
    assert (values["feedthrough_db"] > -60) == past


@pytest.mark.parametrize("first,second,expected", [(-140.0, -150.0, 50), (-150.0, -140.0, 200)])
def test_larger_spur_wins_in_either_order(tmp_path, first, second, expected):
    values = figures(run_post(tmp_path, log(), record(spurs={50: first, 200: second}), common()))
    assert values["spur_bin"] == expected
    assert values["spur_db"] == pytest.approx(-140.0, abs=0.01)


def test_harmonics_are_not_counted_as_spurs(tmp_path):
    # the 3rd harmonic sits on bin 93 and stays out, so the -150 dB spur on bin 50 is the largest
    values = figures(run_post(tmp_path, log(), record(spurs={93: -120.0, 50: -150.0}), common()))
    assert values["spur_bin"] == 50


def test_a_ramp_on_the_plates_shows_as_spurs_not_tone():
    # a 1 mV drift over the record puts about 1e-5 V in bin 31, far above a -113 dB tone
    ramp = np.linspace(0, 1e-3, 1024, endpoint=False)
    assert hold_post.tone(ramp) == pytest.approx(1e-3 / (math.pi * 31), rel=0.01)


@pytest.mark.parametrize("text,main,shared,words", [
    (None, record(), common(), "run.log"),
    (log(), None, common(), "hold_record.txt"),
    (log(), record(), None, "hold_common.txt"),
    ("", record(), common(), "no small-signal figure printed"),
    (log(ac="-1l3"), record(), common(), "unreadable"),
    (log(extra="ac_feedthrough_db = -110\n"), record(), common(), "repeated"),
    (log(), "", common(), "hold_record.txt is empty"),
    (log(), record().replace("time input inside", "time input xp"), common(), "columns"),
    (log(), record().replace("e-01 ", "e-0l ", 1), common(), "unreadable point"),
    (log(), extra_field(record()), common(), "bad point"),
    (log(), table(np.zeros(1023), np.zeros(1023)), common(), "1023 points"),
    (log(), table(np.zeros(1025), np.zeros(1025)), common(), "1025 points"),
    (log(), table(0.5 * np.sin(ANGLE), np.r_[np.zeros(1023), np.nan]), common(), "bad point"),
    (log(), table(0.5 * np.sin(ANGLE), np.zeros(1024), 400e-9 + 3.2e-9 * np.arange(1024)), common(), "apart"),
    (log(), record(amplitude=0.49), common(), "input tone is 0.49"),
    (log(), record(amplitude=0.51), common(), "input tone is 0.51"),
    (log(), table(0.5 * np.sin(ANGLE), np.full(1024, 0.6)), common(), "do not move"),
    (log(), record(), table(0.5 * np.sin(ANGLE), np.zeros(1024)), "carries a differential input"),
])
def test_missing_or_garbled_input_fails(tmp_path, text, main, shared, words):
    result = run_post(tmp_path, text, main, shared)
    assert result.returncode != 0
    assert words in result.stderr
    assert "feedthrough_db" not in result.stdout
