# ==============================================================================
# test_sp.py: in-band S-parameter figures and mu
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, wrdata
from meas.sp import figures, mu

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BAND  = (57e9, 62e9)


def command(*args):
    return subprocess.run([sys.executable, "-m", "meas.sp", *args], cwd=ROOT, capture_output=True, text=True)


def parse(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def write_sp(path, freq, s11, s12, s21, s22):
    wrdata.write(path, "frequency", freq, {"S_1_1": s11, "S_2_1": s21, "S_1_2": s12, "S_2_2": s22})
    return str(path)


def from_db(level_db, phase=0.3):
    return 10 ** (np.asarray(level_db) / 20) * np.exp(1j * phase)


def pi_network(freq, shunt, series, z0=50.0):
    """S-parameters of a resistive pi network from its ABCD terms."""
    y = 1 / shunt
    a, b, c, d = 1 + series * y, series, 2 * y + series * y**2, 1 + series * y
    delta = a + b / z0 + c * z0 + d
    ones = np.ones_like(freq)
    s11 = (a + b / z0 - c * z0 - d) / delta * ones
    s21 = 2 / delta * ones
    s22 = (-a + b / z0 - c * z0 + d) / delta * ones
    return s11 + 0j, s21 + 0j, s21 + 0j, s22 + 0j


# ------------------------------------------------------------------------------
# mu
# ------------------------------------------------------------------------------

def test_mu_by_hand():
    # S11 0.8, S22 0.5, S21 2, S12 0.2: delta = 0, mu = 0.36 / (0.5 + 0.4)
    assert mu(np.array([0.8]), np.array([0.2]), np.array([2.0]), np.array([0.5]))[0] == pytest.approx(0.4)
    # matched and bilateral: delta = -0.25, mu = 1 / 0.25
    assert mu(np.array([0j]), np.array([0.5]), np.array([0.5]), np.array([0j]))[0] == pytest.approx(4.0)


def test_mu_uses_conjugate_of_s11():
    s11, s12, s21, s22 = np.array([0.5j]), np.array([0.1]), np.array([3.0]), np.array([0.4j])
    delta = s11 * s22 - s12 * s21
    by_hand = (1 - 0.25) / (abs(s22 - delta * np.conj(s11)) + 0.3)
    assert mu(s11, s12, s21, s22)[0] == pytest.approx(by_hand[0])
    assert mu(s11, s12, s21, s22)[0] != pytest.approx((1 - 0.25) / (abs(s22 - delta * s11) + 0.3)[0])


# ------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------

def band_case(peak_at, s11_rises):
    freq = np.arange(50e9, 70.01e9, 0.5e9)
    s21_db = 10 - ((freq - peak_at) / 1e9) ** 2
    ramp = -20 + 10 * (freq - 57e9) / 5e9
    s11_db = np.where((freq >= 57e9) & (freq <= 62e9), ramp if s11_rises else -10 - (ramp + 20), -1.0)
    s11 = from_db(s11_db)
    s21 = from_db(s21_db)
    s12 = from_db(s21_db - 30)
    s22 = from_db(np.full(freq.shape, -6.0))
    return freq, s11, s12, s21, s22


@pytest.mark.parametrize("peak_at, s11_rises", [(59.5e9, True), (60.5e9, False)])
def test_known_band_shape(peak_at, s11_rises):
    freq, s11, s12, s21, s22 = band_case(peak_at, s11_rises)
    result = dict(figures(freq, s11, s12, s21, s22, *BAND))
    low_edge, high_edge = 10 - ((57e9 - peak_at) / 1e9) ** 2, 10 - ((62e9 - peak_at) / 1e9) ** 2
    assert result["s21_peak_db"] == pytest.approx(10.0)
    assert result["s21_ripple_db"] == pytest.approx(10 - min(low_edge, high_edge))
    assert result["s21_60_db"] == pytest.approx(10 - 0.25)
    assert result["s11_max_db"] == pytest.approx(-10.0)
    assert result["mu_min"] == pytest.approx(mu(s11, s12, s21, s22).min())


def test_band_edges_and_60_ghz_are_interpolated():
    freq = np.array([56e9, 58e9, 61e9, 63e9])
    s21_db = np.array([0.0, 2.0, 5.0, 1.0])
    s11_db = np.array([-30.0, -20.0, -25.0, -5.0])
    s21, s11 = from_db(s21_db), from_db(s11_db)
    result = dict(figures(freq, s11, s21 * 0.01, s21, s11, *BAND))
    # edges: S21 1.0 dB at 57 GHz and 3.0 dB at 62 GHz, S11 -25 dB and -15 dB
    assert result["s21_ripple_db"] == pytest.approx(5.0 - 1.0)
    assert result["s21_peak_db"] == pytest.approx(5.0)
    assert result["s21_60_db"] == pytest.approx(4.0)
    assert result["s11_max_db"] == pytest.approx(-15.0)


def test_least_mu_is_taken_outside_the_band_too():
    freq = np.linspace(1e9, 120e9, 120)
    s11 = s22 = np.full(freq.shape, 0.1 + 0j)
    s21 = np.full(freq.shape, 3.0 + 0j)
    s12 = np.full(freq.shape, 0.01 + 0j)
    s12[99] = 0.5
    result = dict(figures(freq, s11, s12, s21, s22, *BAND))
    at_100_ghz = mu(s11[99:100], s12[99:100], s21[99:100], s22[99:100])[0]
    assert at_100_ghz < 1 < mu(s11[:1], s12[:1], s21[:1], s22[:1])[0]
    assert result["mu_min"] == pytest.approx(at_100_ghz)
    assert result["mu_min_ghz"] == pytest.approx(100.0)


@pytest.mark.parametrize("mild, worst", [(20, 90), (90, 20)])
def test_frequency_of_least_mu_in_either_order(mild, worst):
    freq = np.linspace(1e9, 120e9, 120)
    s11 = s22 = np.full(freq.shape, 0.1 + 0j)
    s21 = np.full(freq.shape, 3.0 + 0j)
    s12 = np.full(freq.shape, 0.01 + 0j)
    s12[mild - 1], s12[worst - 1] = 0.2, 0.3
    result = dict(figures(freq, s11, s12, s21, s22, *BAND))
    assert result["mu_min_ghz"] == pytest.approx(float(worst))


def test_band_outside_sweep_fails():
    freq, s11, s12, s21, s22 = band_case(59.5e9, True)
    with pytest.raises(MeasureError, match="not the band"):
        figures(freq, s11, s12, s21, s22, 57e9, 72e9)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_attenuator_from_ngspice(tmp_path):
    done = subprocess.run(["ngspice", "-b", str(CASES / "sp_attenuator.sp")], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    done = command("--band", "57e9", "62e9", str(tmp_path / "sp_attenuator.txt"))
    assert done.returncode == 0, done.stderr
    result = parse(done.stdout)

    s11, s21, s12, s22 = pi_network(np.array([60e9]), 292.0, 17.6)
    assert list(result) == ["s21_ripple_db", "s11_max_db", "s21_peak_db", "s21_60_db", "mu_min", "mu_min_ghz"]
    assert result["s21_ripple_db"] == pytest.approx(0.0, abs=1e-6)
    assert result["s21_60_db"] == pytest.approx(20 * np.log10(abs(s21[0])), abs=1e-4)
    assert result["s21_60_db"] == pytest.approx(-3.0, abs=0.01)
    assert result["s11_max_db"] == pytest.approx(20 * np.log10(abs(s11[0])), abs=0.01)
    assert result["mu_min"] == pytest.approx(mu(s11, s12, s21, s22)[0], rel=1e-4)


def test_unstable_two_port_reads_below_one(tmp_path):
    freq = np.linspace(1e9, 120e9, 120)
    ones = np.ones_like(freq)
    path = write_sp(tmp_path / "sp.txt", freq, 0.8 * ones + 0j, 0.2 * ones + 0j, 2.0 * ones + 0j, 0.5 * ones + 0j)
    done = command("--band", "57e9", "62e9", path)
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout)["mu_min"] == pytest.approx(0.4, abs=1e-5)


def test_missing_s22_fails(tmp_path):
    freq = np.linspace(1e9, 120e9, 120)
    wrdata.write(tmp_path / "sp.txt", "frequency", freq, {"S_1_1": 0.1 + 0j * freq, "S_2_1": 0.5 + 0j * freq,
                                                           "S_1_2": 0.5 + 0j * freq})
    done = command("--band", "57e9", "62e9", str(tmp_path / "sp.txt"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no column S_2_2" in done.stderr


def test_perfect_match_has_no_db_figure(tmp_path):
    freq = np.linspace(1e9, 120e9, 120)
    s11, s21, s12, s22 = (np.zeros_like(freq) + 0j, 0.7 + 0j * freq, 0.7 + 0j * freq, np.zeros_like(freq) + 0j)
    path = write_sp(tmp_path / "sp.txt", freq, s11, s12, s21, s22)
    done = command("--band", "57e9", "62e9", path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "s11_max_db is not a finite number" in done.stderr
