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
from meas.nf import BOLTZMANN, noise_figure_db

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
