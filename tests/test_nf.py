# ==============================================================================
# test_nf.py: noise figure referred to 290 K
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, wrdata
from meas.nf import BOLTZMANN, noise_figure_db, transducer_gain_db

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOSS  = 10 ** 0.3


def command(*args):
    return subprocess.run([sys.executable, "-m", "meas.nf", *args], cwd=ROOT, capture_output=True, text=True)


def nf_of(path):
    done = command("--column", "inoise_spectrum", "--freq", "60e9", "--rs", "50", str(path))
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.split(" = ")
    assert name == "nf_db"
    return float(value)


def density(factor, rs=50.0):
    return math.sqrt(factor * 4 * BOLTZMANN * 290 * rs)


@pytest.fixture(scope="module")
def attenuator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nf")
    done = subprocess.run(["ngspice", "-b", str(CASES / "nf_attenuator.sp")], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


# ------------------------------------------------------------------------------
# Attenuator in ngspice
# ------------------------------------------------------------------------------

def test_attenuator_at_290_kelvin(attenuator):
    assert nf_of(attenuator / "nf_attenuator_290k.txt") == pytest.approx(3.0, abs=0.02)


def test_attenuator_at_85_celsius(attenuator):
    figure = nf_of(attenuator / "nf_attenuator_85c.txt")
    assert figure == pytest.approx(3.49, abs=0.02)
    assert figure == pytest.approx(10 * math.log10(1 + (LOSS - 1) * 358.15 / 290), abs=0.002)


def test_source_left_at_85_celsius_reads_high(attenuator):
    figure = nf_of(attenuator / "nf_source_85c.txt")
    assert figure == pytest.approx(10 * math.log10(LOSS * 358.15 / 290), abs=0.002)
    assert figure - nf_of(attenuator / "nf_attenuator_85c.txt") > 0.4


def test_attenuator_gain_from_the_noise_ratio(attenuator):
    done = command("--freq", "60e9", "--name", "nf_60_db", "--gain-name", "gain_60_db", "--load", "50",
                   str(attenuator / "nf_attenuator_290k.txt"))
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(values) == ["nf_60_db", "gain_60_db"]
    assert float(values["gain_60_db"]) == pytest.approx(-10 * math.log10(LOSS), abs=0.002)
    assert float(values["nf_60_db"]) == pytest.approx(10 * math.log10(LOSS), abs=0.02)


def test_instance_temp_does_not_hold_the_source_at_290_kelvin(attenuator):
    # ngspice 45 makes noise 27 K above an instance temp, so only dtemp holds 290 K
    figure = nf_of(attenuator / "nf_source_temp.txt")
    assert abs(figure - nf_of(attenuator / "nf_attenuator_85c.txt")) > 0.1


# ------------------------------------------------------------------------------
# Known densities
# ------------------------------------------------------------------------------

def test_density_of_known_noise_factor():
    freq = np.array([50e9, 70e9])
    assert noise_figure_db(freq, np.full(2, density(2.0)), 60e9, 50) == pytest.approx(10 * math.log10(2.0))
    assert noise_figure_db(freq, np.full(2, density(2.0, 100)), 60e9, 100) == pytest.approx(10 * math.log10(2.0))


@pytest.mark.parametrize("factors", [(2.0, 4.0), (4.0, 2.0)])
def test_power_is_interpolated_at_the_frequency(factors):
    freq = np.array([50e9, 70e9])
    values = np.array([density(factor) for factor in factors])
    expected = 10 * math.log10(factors[0] + (factors[1] - factors[0]) * 0.25)
    assert noise_figure_db(freq, values, 55e9, 50) == pytest.approx(expected)


@pytest.mark.parametrize("values, at, message", [
    ([density(2.0)] * 2,   80e9, "not 8e\\+10 Hz"),
    ([density(2.0) ** 2] * 2, 60e9, "below 0 dB"),
    ([0.0, 0.0],           60e9, "zero"),
])
def test_bad_densities_fail(values, at, message):
    with pytest.raises(MeasureError, match=message):
        noise_figure_db(np.array([50e9, 70e9]), np.array(values), at, 50)


def test_missing_column_fails(tmp_path):
    wrdata.write(tmp_path / "noise.txt", "frequency", [50e9, 70e9], {"onoise_spectrum": [1e-9, 1e-9]})
    done = command("--column", "inoise_spectrum", "--freq", "60e9", "--rs", "50", str(tmp_path / "noise.txt"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no column inoise_spectrum" in done.stderr


# ------------------------------------------------------------------------------
# Gain from the noise ratio
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("source_ohm, load_ohm, expected", [(50.0, 100.0, 0.5), (100.0, 50.0, 2.0)])
def test_gain_counts_source_and_load(source_ohm, load_ohm, expected):
    freq = np.array([50e9, 70e9])
    gain = transducer_gain_db(freq, np.full(2, 2e-9), np.full(2, 1e-9), 60e9, source_ohm, load_ohm)
    assert gain == pytest.approx(10 * math.log10(expected))


@pytest.mark.parametrize("ratios", [(1.0, 3.0), (3.0, 1.0)])
def test_gain_is_interpolated_in_power(ratios):
    freq = np.array([50e9, 70e9])
    gain = transducer_gain_db(freq, np.full(2, 1e-9), np.array(ratios) * 1e-9, 55e9, 50, 50)
    power = ratios[0] ** 2 + (ratios[1] ** 2 - ratios[0] ** 2) * 0.25
    assert gain == pytest.approx(10 * math.log10(4 * power))


@pytest.mark.parametrize("inputs, outputs, load, message", [
    ([1e-9, 1e-9], [1e-9, 1e-9], 0.0,  "must both be positive"),
    ([0.0, 1e-9],  [1e-9, 1e-9], 50.0, "input-referred noise is zero"),
    ([1e-9, 1e-9], [0.0, 0.0],   50.0, "output noise is zero"),
])
def test_bad_gain_inputs_fail(inputs, outputs, load, message):
    with pytest.raises(MeasureError, match=message):
        transducer_gain_db(np.array([50e9, 70e9]), np.array(inputs), np.array(outputs), 60e9, 50, load)


def test_gain_without_its_column_or_load_fails(tmp_path):
    path = tmp_path / "noise.txt"
    wrdata.write(path, "frequency", [50e9, 70e9], {"inoise_spectrum": [density(2.0)] * 2})
    done = command("--freq", "60e9", "--gain-name", "gain_db", "--load", "50", str(path))
    assert done.returncode != 0 and done.stdout == ""
    assert "no column onoise_spectrum" in done.stderr
    done = command("--freq", "60e9", "--gain-name", "gain_db", str(path))
    assert done.returncode != 0 and done.stdout == ""
    assert "--gain-name needs --load" in done.stderr
