# ==============================================================================
# test_passives.py: quality factor of the lumped coil
# ==============================================================================
import subprocess
from pathlib import Path

import pytest

from meas import wrdata

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def coil_q(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coil")
    done = subprocess.run(["ngspice", "-b", str(CASES / "coil_q.sp")], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    table = wrdata.read(folder / "coil_q.txt")
    impedance = table.complex("v(a)")
    return dict(zip(table.scale, impedance.imag / impedance.real))


def test_q_is_15_at_60_ghz(coil_q):
    assert coil_q[60e9] == pytest.approx(15.0, abs=0.05)


def test_q_is_about_10_at_5_8_ghz(coil_q):
    assert 9.0 <= coil_q[5.8e9] <= 11.0


def test_coil_is_inductive_at_both_frequencies(coil_q):
    assert coil_q[5.8e9] > 0 and coil_q[60e9] > 0
