# ==============================================================================
# test_p1db.py: input 1 dB compression point
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, wrdata
from meas.p1db import compression_point

ROOT = Path(__file__).resolve().parents[1]
IF   = 5.8e9
TONE = ["--column", "v(if_out)", "--freq", "5.8e9", "--load", "50", "--bias", "i(vdd)",
        "--start", "8e-9", "--stop", "13e-9", "--earliest", "3e-9"]

# gain falls 0.4 dB at -25 dBm and 1.3 dB at -20 dBm, so P1dB = -25 + 5 x 0.6/0.9
POWERS   = [-40.0, -30.0, -25.0, -20.0, -15.0]
GAINS    = [12.0, 11.9, 11.6, 10.7, 9.0]
P1DB_DBM = -25 + 5 * 0.6 / 0.9


def write_transient(path, gain_db, prf_dbm, stop=13e-9, drift_db=0.0):
    """A tone whose gain settles from gain_db + drift_db with a 20 ns time constant."""
    time = np.concatenate([np.linspace(0, 3e-9, 301), 3e-9 + np.cumsum(np.tile([0.11e-12, 0.37e-12], 50000))])
    time = np.append(time[time < stop], stop)
    excess = np.exp(-time / 20e-9)
    peak = np.sqrt(2 * 50 * 1e-3 * 10 ** ((gain_db + drift_db * excess + prf_dbm) / 10))
    values = peak * np.sin(2 * math.pi * IF * time) + 0.05 * np.cos(2 * math.pi * 60e9 * time)
    supply = -8.3e-3 * (1 + 0.1 * drift_db * excess)
    wrdata.write(path, "time", time, {"v(if_out)": values, "i(vdd)": supply})
    return str(path)


def command(*args):
    return subprocess.run([sys.executable, "-m", "meas.p1db", *args], cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------

def test_known_curve():
    assert compression_point(POWERS, GAINS) == pytest.approx(P1DB_DBM, abs=1e-12)


def test_order_of_powers_does_not_matter():
    order = [3, 0, 4, 2, 1]
    powers = [POWERS[index] for index in order]
    gains = [GAINS[index] for index in order]
    assert compression_point(powers, gains) == pytest.approx(P1DB_DBM, abs=1e-12)


def test_gain_expansion_before_compression():
    # gain rises 0.5 dB first, and the 1 dB fall is still counted from the lowest power
    assert compression_point([-30, -20, -10], [10.0, 10.5, 8.0]) == pytest.approx(-20 + 10 * 1.5 / 2.5)


def test_exact_one_db_fall_lands_on_the_power():
    assert compression_point([-30, -20, -10], [10.0, 9.0, 7.0]) == pytest.approx(-20.0)


@pytest.mark.parametrize("powers, gains, message", [
    ([-30, -20, -10], [10.0, 9.8, 9.5], "never falls"),
    ([-30], [10.0], "at least two"),
    ([-30, -30], [10.0, 8.0], "repeat"),
    ([-30, -20], [10.0], "powers for"),
])
def test_bad_sweeps_fail(powers, gains, message):
    with pytest.raises(MeasureError, match=message):
        compression_point(powers, gains)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_sweep_of_transients(tmp_path):
    paths = [write_transient(tmp_path / f"p{index}.txt", gain, power)
             for index, (gain, power) in enumerate(zip(GAINS, POWERS))]
    done = command(*TONE, "--prf-dbm", *map(str, POWERS), "--name", "ip1db_dbm", *paths)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result)[:6] == ["gain_1", "gain_2", "gain_3", "gain_4", "gain_5", "ip1db_dbm"]
    assert list(result)[6:] == [f"drift_db_{index}" for index in range(1, 6)] + [f"tau_ns_{index}" for index in range(1, 6)]
    for index, gain in enumerate(GAINS, start=1):
        assert result[f"gain_{index}"] == pytest.approx(gain, abs=0.002)
    assert result["ip1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.02)


def test_sweep_that_never_compresses_fails(tmp_path):
    paths = [write_transient(tmp_path / f"p{index}.txt", 12.0, power) for index, power in enumerate(POWERS[:3])]
    done = command(*TONE, "--prf-dbm", *map(str, POWERS[:3]), "--name", "ip1db_dbm", *paths)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "never falls 1 dB" in done.stderr


def test_count_of_powers_must_match_files(tmp_path):
    paths = [write_transient(tmp_path / f"p{index}.txt", 12.0, power) for index, power in enumerate(POWERS[:2])]
    done = command(*TONE, "--prf-dbm", "-40", "-30", "-20", "--name", "ip1db_dbm", *paths)
    assert done.returncode != 0
    assert "3 input powers for 2 files" in done.stderr


def test_windows_may_differ_from_file_to_file(tmp_path):
    stops = [13e-9, 13e-9, 13e-9, 18e-9, 18e-9]
    paths = [write_transient(tmp_path / f"p{index}.txt", gain, power, stop)
             for index, (gain, power, stop) in enumerate(zip(GAINS, POWERS, stops))]
    tone = [word for word in TONE[:8]] + ["--earliest", "3e-9",
                                          "--start", *[f"{stop - 5e-9:g}" for stop in stops],
                                          "--stop", *[f"{stop:g}" for stop in stops]]
    done = command(*tone, "--prf-dbm", *map(str, POWERS), "--name", "ip1db_dbm", *paths)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["ip1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.02)

    done = command(*tone[:-1], "--prf-dbm", *map(str, POWERS), "--name", "ip1db_dbm", *paths)
    assert done.returncode != 0
    assert "4 values of --stop for 5 files" in done.stderr


def test_one_level_still_drifting_fails_the_sweep(tmp_path):
    drifts = [0, 0, 0, 0.5, 0]
    paths = [write_transient(tmp_path / f"p{index}.txt", gain, power, drift_db=drift)
             for index, (gain, power, drift) in enumerate(zip(GAINS, POWERS, drifts))]
    done = command(*TONE, "--prf-dbm", *map(str, POWERS), "--name", "ip1db_dbm", *paths)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "p3.txt" in done.stderr and "must be at least" in done.stderr
