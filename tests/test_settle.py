# ==============================================================================
# test_settle.py: settled reading of a tone gain
# ==============================================================================
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, settle, wrdata

ROOT  = Path(__file__).resolve().parents[1]
IF    = 5.8e9
PEAK  = 0.1
IDD   = -8.3e-3
TONE  = ["--column", "v(if_out)", "--freq", "5.8e9", "--load", "50", "--bias", "i(vdd)"]


def times(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3e-12, 1.2e-12, size=int(stop / 0.6e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def receiver(path, stop, drift_db=0.0, tau=20e-9, current=True, tone=True):
    """IF tone whose gain falls drift_db * exp(-t / tau) to its final value,
    with RF and LO beside it, and a supply current that moves with it."""
    time = times(stop)
    excess = np.exp(-time / tau)
    peak = PEAK * 10 ** (drift_db * excess / 20)
    values = (peak * np.cos(2 * math.pi * IF * time + 0.4) + 0.03 * np.cos(2 * math.pi * 60e9 * time)
              + 0.02 * np.sin(2 * math.pi * 54.2e9 * time) + 0.01)
    supply = IDD * (1 + (0.05 * drift_db / 0.4 if current else 0) * excess) \
        + 2e-4 * np.sin(2 * math.pi * 60e9 * time)
    vectors = {"v(if_out)": values} if tone else {}
    vectors["i(vdd)"] = supply
    wrdata.write(path, "time", time, vectors)
    return str(path)


def final_gain():
    return 10 * math.log10(PEAK**2 / (2 * 50) / 1e-3) + 30


def read(path, start, stop, earliest):
    return settle.file_settled_gain(path, "v(if_out)", ["i(vdd)"], IF, start, stop, earliest, 50, -30)


def command(*args):
    return subprocess.run([sys.executable, "-m", "meas.cg", *args], cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Time constant
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [1e-9, 4e-9, 20e-9])
def test_fit_recovers_the_time_constant(tau):
    starts = np.arange(0, 10e-9, 0.25e-9)
    fitted, excursion = settle.fit_decay(starts, 1.0 + 0.02 * np.exp(-starts / tau))
    if tau < 10e-9:
        assert fitted == pytest.approx(tau, rel=0.02)
        assert excursion == pytest.approx(0.02, rel=0.02)
    else:
        # a drift much slower than the span reads as slower still, never faster
        assert fitted >= tau


def test_slowest_takes_the_slow_tail_under_a_fast_start():
    starts = np.arange(0, 20e-9, 0.25e-9)
    values = 1.0 + 0.05 * np.exp(-starts / 0.5e-9) + 0.003 * np.exp(-starts / 6e-9)
    tau, name = settle.slowest(starts, [("node", values, 1e-4)])
    assert name == "node"
    assert tau == pytest.approx(6e-9, rel=0.1)


def test_still_series_gives_no_time_constant():
    starts = np.arange(0, 10e-9, 0.25e-9)
    values = 1.0 + 1e-6 * np.exp(-starts / 20e-9)
    assert settle.slowest(starts, [("node", values, 1e-4)]) == (0.0, None)


def test_window_starts_end_on_the_read_window():
    starts = settle.window_starts(3e-9, 8.1e-9, 5e-9)
    assert starts[0] == 3e-9 and starts[-1] == 8.1e-9
    assert np.max(np.diff(starts)) <= 0.25e-9


def test_window_mean_is_exact_for_a_ramp():
    time = times(10e-9)
    assert settle.window_mean(time, 2 * time / 1e-9, 3e-9, 8e-9) == pytest.approx(11.0, rel=1e-9)


# ------------------------------------------------------------------------------
# Settled gain
# ------------------------------------------------------------------------------

def test_settled_tone_passes(tmp_path):
    path = receiver(tmp_path / "flat.txt", 13e-9)
    gain, difference, tau = read(path, 8e-9, 13e-9, 3e-9)
    assert gain == pytest.approx(final_gain(), abs=0.002)
    assert abs(difference) < 0.002
    assert tau == 0


def test_drift_of_half_db_over_20_ns_fails(tmp_path):
    path = receiver(tmp_path / "drift.txt", 30e-9, drift_db=0.5, tau=20e-9)
    with pytest.raises(MeasureError, match="must be at least"):
        read(path, 25e-9, 30e-9, 3e-9)


def test_adjacent_windows_that_agree_do_not_pass_a_slow_drift(tmp_path):
    # adjacent windows at 50 and 55 ns differ by under 0.01 dB, yet the figure
    # still reads about 0.03 dB high and was 0.2 dB high 43 ns before
    path = receiver(tmp_path / "late.txt", 60e-9, drift_db=0.5, tau=20e-9)
    with pytest.raises(MeasureError, match="must be at least"):
        read(path, 55e-9, 60e-9, 50e-9)
    with pytest.raises(MeasureError, match="gain moved -0.2"):
        read(path, 55e-9, 60e-9, 12e-9)


def test_drift_of_the_gain_alone_is_caught(tmp_path):
    path = receiver(tmp_path / "gain.txt", 30e-9, drift_db=0.5, tau=20e-9, current=False)
    with pytest.raises(MeasureError, match="the gain settles"):
        read(path, 25e-9, 30e-9, 3e-9)


def test_fast_drift_passes_and_reads_the_final_gain(tmp_path):
    # with tau = 1 ns the drift is under 0.01 dB by 3 ns, so nothing moves
    path = receiver(tmp_path / "fast.txt", 13e-9, drift_db=0.5, tau=1e-9)
    gain, _, tau = read(path, 8e-9, 13e-9, 3e-9)
    assert gain == pytest.approx(final_gain(), abs=0.002)
    assert tau == 0


@pytest.mark.parametrize("drift_db, passes", [(0.5, True), (1.0, False)])
def test_limit_on_the_window_difference(tmp_path, drift_db, passes):
    # tau = 2 ns leaves about 0.075 dB per dB of drift between the windows
    path = receiver(tmp_path / "limit.txt", 13e-9, drift_db=drift_db, tau=2e-9)
    if passes:
        _, difference, tau = read(path, 8e-9, 13e-9, 3e-9)
        assert -0.05 < difference < -0.03
        assert tau == pytest.approx(2e-9, rel=0.1)
    else:
        with pytest.raises(MeasureError, match="gain moved -0.0[6-9]"):
            read(path, 8e-9, 13e-9, 3e-9)


@pytest.mark.parametrize("start, stop, earliest, message", [
    (8e-9, 13e-9, 8e-9, "does not come before"),
    (8e-9, 16e-9, 3e-9, "not 3e-09 to 1.6e-08"),
])
def test_bad_windows_fail(tmp_path, start, stop, earliest, message):
    path = receiver(tmp_path / "flat.txt", 13e-9)
    with pytest.raises(MeasureError, match=message):
        read(path, start, stop, earliest)


def test_bias_vector_with_no_mean_fails():
    time = times(13e-9)
    values = PEAK * np.cos(2 * math.pi * IF * time)
    with pytest.raises(MeasureError, match="no mean"):
        settle.settled_gain(time, values, {"i(vif)": values}, IF, 8e-9, 13e-9, 3e-9, 50, -30)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_gain_drift_and_time_constant(tmp_path):
    path = receiver(tmp_path / "fast.txt", 13e-9, drift_db=0.5, tau=2e-9)
    done = command(*TONE, "--start", "8e-9", "--stop", "13e-9", "--earliest", "3e-9",
                   "--prf-dbm", "-30", "--name", "cg_db", path)
    assert done.returncode == 0, done.stderr
    result = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(result) == ["cg_db", "drift_db", "tau_ns"]
    assert float(result["cg_db"]) == pytest.approx(final_gain() + 0.5 * math.exp(-10.5 / 2), abs=0.003)
    assert float(result["tau_ns"]) == pytest.approx(2.0, rel=0.1)


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("garbled", "not a number"),
    ("no_bias", "no column i\\(vdd\\)"),
    ("short", "not 3e-09 to 1.3e-08"),
])
def test_bad_files_fail_on_one_line(tmp_path, case, message):
    path = tmp_path / f"{case}.txt"
    if case == "garbled":
        path.write_text(" time v(if_out) i(vdd)\n 0 0.1 1e-3\n 1e-9 garbled 1e-3\n")
    elif case == "no_bias":
        wrdata.write(path, "time", times(13e-9), {"v(if_out)": np.zeros(times(13e-9).size)})
    elif case == "short":
        receiver(path, 10e-9)
    done = command(*TONE, "--start", "8e-9", "--stop", "13e-9", "--earliest", "3e-9",
                   "--prf-dbm", "-30", "--name", "cg_db", str(path))
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert re.search(message, done.stderr)
