# ==============================================================================
# test_cg.py: tone amplitude and conversion gain
# ==============================================================================
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, tone, wrdata

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IF    = 5.8e9
TONE  = ["--column", "v(if_out)", "--freq", "5.8e9", "--start", "8e-9", "--stop", "13e-9", "--earliest", "3e-9",
         "--bias", "i(vdd)", "--load", "50"]


def uneven_time(stop=13e-9, seed=1):
    steps = np.random.default_rng(seed).uniform(0.05e-12, 0.6e-12, size=int(stop / 0.2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def two_tone(time, peak, phase=0.7):
    """IF tone of the given peak with RF and LO tones and an offset beside it."""
    return (peak * np.cos(2 * math.pi * IF * time + phase)
            + 0.9 * np.cos(2 * math.pi * 60e9 * time)
            + 0.4 * np.sin(2 * math.pi * 54.2e9 * time)
            + 0.3)


def write_transient(path, peak):
    time = uneven_time()
    supply = -8.3e-3 + 1e-4 * np.sin(2 * math.pi * 60e9 * time)
    wrdata.write(path, "time", time, {"v(if_out)": two_tone(time, peak), "i(vdd)": supply})
    return path


def expected_gain(peak, prf_dbm=-30):
    return 10 * math.log10(peak**2 / (2 * 50) / 1e-3) - prf_dbm


def command(*args):
    return subprocess.run([sys.executable, "-m", "meas.cg", *args], cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

def test_phasor_of_two_tone_on_uneven_steps():
    time = uneven_time()
    assert np.ptp(np.diff(time)) > 0.4e-12
    phasor = tone.phasor(time, two_tone(time, 0.137, phase=0.7), IF, 3e-9, 8e-9)
    assert abs(phasor) == pytest.approx(0.137, rel=2e-4)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-3)


def test_phasor_is_exact_for_linear_segments():
    # a triangle wave is piecewise linear, so its fundamental is exact
    period = 1 / IF
    time = np.arange(0, 30 * period + period / 8, period / 4)
    values = np.tile([0.0, 1.0, 0.0, -1.0], len(time))[:len(time)]
    phasor = tone.phasor(time, values, IF, 0, 29 * period)
    assert abs(phasor) == pytest.approx(8 / math.pi**2, rel=1e-9)


def test_window_must_hold_whole_periods():
    time = uneven_time()
    with pytest.raises(MeasureError, match="whole number"):
        tone.phasor(time, two_tone(time, 0.1), IF, 3e-9, 7.9e-9)


def test_window_must_lie_inside_transient():
    time = uneven_time(stop=6e-9)
    with pytest.raises(MeasureError, match="not the window"):
        tone.phasor(time, two_tone(time, 0.1), IF, 3e-9, 8e-9)


def test_gain_from_peak_voltage():
    assert tone.power_gain_db(0.1, 50, -30) == pytest.approx(20.0, abs=1e-12)
    assert tone.power_gain_db(0.1, 100, -20) == pytest.approx(7.0, abs=0.02)
    with pytest.raises(MeasureError, match="no tone"):
        tone.power_gain_db(0.0, 50, -30)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_one_file_prints_the_gain(tmp_path):
    path = write_transient(tmp_path / "cg.txt", 0.137)
    done = command(*TONE, "--prf-dbm", "-30", "--name", "cg_db", str(path))
    assert done.returncode == 0, done.stderr
    assert list(figures(done.stdout)) == ["cg_db", "drift_db", "tau_ns"]
    assert figures(done.stdout)["cg_db"] == pytest.approx(expected_gain(0.137), abs=0.005)


@pytest.mark.parametrize("peaks", [(0.05, 0.2, 0.1), (0.2, 0.1, 0.05)])
def test_several_files_print_each_and_the_least(tmp_path, peaks):
    paths = [str(write_transient(tmp_path / f"band{index}.txt", peak)) for index, peak in enumerate(peaks)]
    done = command(*TONE, "--prf-dbm", "-30", "--name", "cg_min_db", *paths)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result)[:4] == ["cg_min_db_1", "cg_min_db_2", "cg_min_db_3", "cg_min_db"]
    assert list(result)[4:] == ["drift_db_1", "drift_db_2", "drift_db_3", "tau_ns_1", "tau_ns_2", "tau_ns_3"]
    for index, peak in enumerate(peaks, start=1):
        assert result[f"cg_min_db_{index}"] == pytest.approx(expected_gain(peak), abs=0.005)
    assert result["cg_min_db"] == pytest.approx(expected_gain(0.05), abs=0.005)


def test_transient_from_ngspice(tmp_path):
    done = subprocess.run(["ngspice", "-b", str(CASES / "cg_two_tone.sp")], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    done = command(*TONE, "--prf-dbm", "-30", "--name", "cg_db", str(tmp_path / "cg_two_tone.txt"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["cg_db"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("column, name, message", [
    ("v(if_out)", "absent.txt", "cannot read"),
    ("v(rf_in)",  "cg.txt",     "no column v\\(rf_in\\)"),
])
def test_bad_input_fails_on_one_line(tmp_path, column, name, message):
    write_transient(tmp_path / "cg.txt", 0.1)
    args = [arg if arg != "v(if_out)" else column for arg in TONE]
    done = command(*args, "--prf-dbm", "-30", "--name", "cg_db", str(tmp_path / name))
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert re.search(message, done.stderr)


def test_one_bad_file_among_several_prints_nothing(tmp_path):
    good = write_transient(tmp_path / "good.txt", 0.1)
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(if_out) i(vdd)\n 0 0.1 1e-3\n 1e-9 garbled 1e-3\n")
    done = command(*TONE, "--prf-dbm", "-30", "--name", "cg_min_db", str(good), str(bad))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not a number" in done.stderr
