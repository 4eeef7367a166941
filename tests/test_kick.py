# ==============================================================================
# test_kick.py: decay of kicked node responses
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, wrdata
from meas.kick import decay_db, figures, label

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

F_RING  = 60e9
TAU_RLC = 26.526e-12     # 2RC of tests/cases/kick_rlc.sp
TAU_NEG = 530.5e-12      # 2|R|C of its growing tank


def command(*args):
    return subprocess.run([sys.executable, "-m", "meas.kick", *args], cwd=ROOT, capture_output=True, text=True)


def parse(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def ring(time, kick, tau, offset=1.2, amplitude=5e-3):
    """Cosine ring from `kick` on, with envelope time constant tau (negative grows)."""
    after = np.clip(time - kick, 0, None)
    return offset + np.where(time >= kick, amplitude * np.exp(-after / tau) * np.cos(2 * np.pi * F_RING * after), 0.0)


# ------------------------------------------------------------------------------
# Known tanks in ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tanks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kick")
    done = subprocess.run(["ngspice", "-b", str(CASES / "kick_rlc.sp")], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "kick_rlc.txt"


def kick_figures(path, after, window):
    done = command("--start", "1e-9", "--spacing", "3e-9", "--after", str(after), "--window", str(window),
                   "--name", "kick_decay_min_db", str(path), "v(ring)", "v(grow)")
    assert done.returncode == 0, done.stderr
    return parse(done.stdout)


def test_rlc_envelope_falls_at_two_q_over_omega(tanks):
    # 100 ps is six periods at 60 GHz, so the two residues sit on the same crest
    near = kick_figures(tanks, 100e-12, 50e-12)["decay_ring_db"]
    far = kick_figures(tanks, 200e-12, 50e-12)["decay_ring_db"]
    assert far - near == pytest.approx(20 * math.log10(math.e) * 100e-12 / TAU_RLC, abs=0.3)


def test_rlc_passes_and_growing_tank_fails_after_2_ns(tanks):
    result = kick_figures(tanks, 2e-9, 0.5e-9)
    assert result["decay_ring_db"] > 20
    # the residue window ends 0.5 ns later than the peak window, so it grows by exp(0.5 ns / tau)
    assert result["decay_grow_db"] == pytest.approx(-20 * math.log10(math.e) * 0.5e-9 / TAU_NEG, abs=0.2)
    assert result["kick_decay_min_db"] == result["decay_grow_db"]


# ------------------------------------------------------------------------------
# Synthetic responses
# ------------------------------------------------------------------------------

def test_decay_of_a_known_envelope_ignores_the_dc_level():
    time = np.linspace(0, 4e-9, 40001)
    tau = 0.25e-9
    expected = 20 * math.log10(math.e) * 2e-9 / tau
    assert decay_db(time, ring(time, 1e-9, tau), 1e-9, 2e-9, 0.5e-9) == pytest.approx(expected, abs=0.05)
    assert decay_db(time, ring(time, 1e-9, tau, offset=-0.4), 1e-9, 2e-9, 0.5e-9) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_node_is_the_figure_in_either_order(order):
    time = np.linspace(0, 7.6e-9, 76001)
    taus = {"fast": 0.1e-9, "slow": 0.5e-9}
    columns = [(f"v(xlna.xs1.{name})", ring(time, 1e-9 + 3e-9 * slot, taus[name]))
               for slot, name in enumerate(order)]
    result = dict(figures(time, columns, 1e-9, 3e-9, 2e-9, 0.5e-9, "least"))
    slow = 20 * math.log10(math.e) * 2e-9 / taus["slow"]
    assert result["decay_s1_slow_db"] == pytest.approx(slow, abs=0.05)
    assert result["decay_s1_fast_db"] > slow + 20
    assert result["least"] == result["decay_s1_slow_db"]


def test_labels_of_probed_nodes():
    assert label("v(xlna.s2_eb)") == "s2_eb"
    assert label("v(xlna.xs1.nla)") == "s1_nla"
    assert label("V(out)") == "out"


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_kick_after_the_run_fails():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasureError, match="not the kick"):
        decay_db(time, ring(time, 1e-9, 0.2e-9), 1e-9, 2e-9, 0.5e-9)


def test_node_that_never_moves_fails():
    time = np.linspace(0, 4e-9, 4001)
    with pytest.raises(MeasureError, match="no response"):
        decay_db(time, np.full(time.shape, 0.9), 1e-9, 2e-9, 0.5e-9)


def test_kicks_closer_than_the_windows_fail():
    time = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(MeasureError, match="no room"):
        figures(time, [("v(a)", ring(time, 1e-9, 0.2e-9))], 1e-9, 2e-9, 2e-9, 0.5e-9, "least")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "lna_kick.txt"
    path.write_text(" time v(a)\n 0 1.2\n 1e-12 1.2x\n")
    done = command("--start", "1e-9", "--spacing", "3e-9", "--after", "2e-9", "--window", "0.5e-9",
                   "--name", "least", str(path), "v(a)")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not a number" in done.stderr


def test_missing_column_fails(tmp_path):
    time = np.arange(0, 4e-9, 1e-12)
    wrdata.write(tmp_path / "lna_kick.txt", "time", time, {"v(a)": ring(time, 1e-9, 0.2e-9)})
    done = command("--start", "1e-9", "--spacing", "3e-9", "--after", "2e-9", "--window", "0.5e-9",
                   "--name", "least", str(tmp_path / "lna_kick.txt"), "v(a)", "v(b)")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no column v(b)" in done.stderr


def test_missing_file_fails(tmp_path):
    done = command("--start", "1e-9", "--spacing", "3e-9", "--after", "2e-9", "--window", "0.5e-9",
                   "--name", "least", str(tmp_path / "absent.txt"), "v(a)")
    assert done.returncode != 0
    assert done.stdout == ""
