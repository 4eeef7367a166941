# ==============================================================================
# test_pm.py: phase margin from loop gain
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, wrdata
from meas.pm import phase_margin

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.logspace(3, 11, 801)


def two_pole(gain, first, second, freq=FREQ):
    s = 2j * math.pi * freq
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def two_pole_margin(gain, first, second):
    """Phase margin of gain/((1+s/p1)(1+s/p2)) from the crossing in closed form."""
    # (1 + u/p1^2)(1 + u/p2^2) = gain^2 with u = f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def write_loop(path, loop, freq=FREQ):
    wrdata.write(path, "frequency", freq, {"loop_gain": loop})
    return str(path)


def command(*args):
    return subprocess.run([sys.executable, "-m", "meas.pm", *args], cwd=ROOT, capture_output=True, text=True)


def parse(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, first, second", [(100, 1e5, 3e7), (1000, 1e5, 1e7), (30, 1e6, 1e8)])
def test_two_pole_loop(gain, first, second):
    assert phase_margin(FREQ, two_pole(gain, first, second)) == pytest.approx(two_pole_margin(gain, first, second), abs=0.05)


def test_three_equal_poles_give_a_negative_margin():
    # |T| = 1 where (1 + x^2)^1.5 = 1000, so x^2 = 99 and the phase is -3 atan(sqrt(99))
    s = 2j * math.pi * FREQ / (2 * math.pi * 1e6)
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(99)))
    assert expected < 0
    assert phase_margin(FREQ, 1000 / (1 + s) ** 3) == pytest.approx(expected, abs=0.05)


def test_first_fall_through_one_is_taken():
    # a notch takes |T| below 1 and back up before the main crossing
    loop = two_pole(100, 1e5, 3e7)
    loop[(FREQ > 1e6) & (FREQ < 2e6)] *= 0.01
    crossing = FREQ[np.flatnonzero(FREQ > 1e6)[0]]
    margin = phase_margin(FREQ, loop)
    phase = math.degrees(np.angle(two_pole(100, 1e5, 3e7, np.array([crossing]))[0]))
    assert margin == pytest.approx(180 + phase, abs=1.0)


def test_loop_below_one_everywhere_has_no_crossing():
    assert phase_margin(FREQ, two_pole(0.5, 1e5, 1e7)) is None


def test_sweep_ending_above_one_fails():
    with pytest.raises(MeasureError, match="still above 1"):
        phase_margin(FREQ[:300], two_pole(1000, 1e5, 1e7)[:300])


def test_positive_feedback_sign_fails():
    with pytest.raises(MeasureError, match="return ratio"):
        phase_margin(FREQ, -two_pole(100, 1e5, 3e7))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_loop_and_the_least(tmp_path, order):
    loops = [(100, 1e5, 3e7), (1000, 1e5, 1e7)]
    loops = [loops[index] for index in order]
    paths = [write_loop(tmp_path / f"loop{index}.txt", two_pole(*loop)) for index, loop in enumerate(loops)]
    done = command("--column", "loop_gain", "--name", "pm_min_deg", *paths)
    assert done.returncode == 0, done.stderr
    result = parse(done.stdout)
    assert list(result) == ["pm_min_deg_1", "pm_min_deg_2", "pm_min_deg"]
    margins = [two_pole_margin(*loop) for loop in loops]
    assert result["pm_min_deg_1"] == pytest.approx(margins[0], abs=0.05)
    assert result["pm_min_deg_2"] == pytest.approx(margins[1], abs=0.05)
    assert result["pm_min_deg"] == pytest.approx(min(margins), abs=0.05)


def test_loop_without_crossing_prints_180_and_says_so(tmp_path):
    paths = [write_loop(tmp_path / "quiet.txt", two_pole(0.5, 1e5, 1e7)),
             write_loop(tmp_path / "loop.txt", two_pole(100, 1e5, 3e7))]
    done = command("--column", "loop_gain", "--name", "pm_min_deg", *paths)
    assert done.returncode == 0, done.stderr
    result = parse(done.stdout)
    assert result["pm_min_deg_1"] == 180
    assert result["pm_min_deg"] == pytest.approx(two_pole_margin(100, 1e5, 3e7), abs=0.05)
    assert "no crossing" in done.stderr


def test_real_column_fails(tmp_path):
    path = write_loop(tmp_path / "loop.txt", np.abs(two_pole(100, 1e5, 3e7)))
    done = command("--column", "loop_gain", "--name", "pm_min_deg", path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "real where a complex" in done.stderr
