# ==============================================================================
# test_worst.py: worst figure and figures read from a log
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from meas import MeasureError
from meas.worst import log_figure, numbered, pick, read_log

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vce1                =  1.210000e+00 at=  7.000000e-09
vce2                =  1.150000e+00 at=  7.000000e-09
vce3 = 1.270000e+00
vce1 = 1.180000e+00
 meas tran vce4 find v(a) at=50n failed!
vce5                =  1.200000e+00
 meas tran vce5 find v(c) at=50n failed!
note = high
Total elapsed time (seconds) = 0.008
"""


def command(*args):
    return subprocess.run([sys.executable, "-m", "meas.worst", *args], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    return path


# ------------------------------------------------------------------------------
# Picking
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [[("a", 1.0), ("b", -2.0), ("c", 3.0)], [("c", 3.0), ("b", -2.0), ("a", 1.0)]])
def test_least_and_largest_in_either_order(figures):
    assert pick(figures, "min") == ("b", -2.0)
    assert pick(figures, "max") == ("c", 3.0)


def test_numbered_figures_end_with_the_least():
    assert numbered("cg", [2.0, -1.0, 0.5], "min") == [("cg_1", 2.0), ("cg_2", -1.0), ("cg_3", 0.5), ("cg", -1.0)]
    assert numbered("cg", [-1.0, 2.0], "min")[-1] == ("cg", -1.0)
    assert numbered("cg", [4.0], "min") == [("cg", 4.0)]


def test_nothing_to_pick_fails():
    with pytest.raises(MeasureError, match="no figures"):
        pick([], "min")
    with pytest.raises(MeasureError, match="not a finite"):
        pick([("a", float("nan")), ("b", 1.0)], "min")


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def test_last_value_under_each_key(log):
    values = read_log(log)
    assert log_figure(values, "vce1", log) == 1.18
    assert log_figure(values, "VCE2", log) == 1.15
    assert "total" not in values and "doing" not in values


@pytest.mark.parametrize("key, message", [
    ("vce4", "vce4 failed"),
    ("vce5", "vce5 failed"),
    ("note", "is not a number"),
    ("vce9", "no value printed under vce9"),
])
def test_bad_keys_fail(log, key, message):
    with pytest.raises(MeasureError, match=message):
        log_figure(read_log(log), key, log)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode, keys, expected", [
    ("--min", ["vce1", "vce2", "vce3"], "vce_min_v = 1.15"),
    ("--min", ["vce3", "vce2", "vce1"], "vce_min_v = 1.15"),
    ("--max", ["vce1", "vce2", "vce3"], "vce_max_v = 1.27"),
    ("--max", ["vce3", "vce1", "vce2"], "vce_max_v = 1.27"),
])
def test_command_picks_the_worst(log, mode, keys, expected):
    done = command("--log", str(log), mode, "--name", expected.split()[0], *keys)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == expected


@pytest.mark.parametrize("keys", [["vce1", "vce4"], ["vce9"], ["note"]])
def test_command_fails_on_a_bad_key(log, keys):
    done = command("--log", str(log), "--min", "--name", "vce_min_v", *keys)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_command_fails_on_a_missing_log(tmp_path):
    done = command("--log", str(tmp_path / "absent.log"), "--min", "--name", "x", "vce1")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_log_from_ngspice(tmp_path):
    done = subprocess.run(["ngspice", "-b", str(CASES / "worst_meas.sp")], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / "run.log").write_text(done.stdout + done.stderr)

    done = command("--log", str(tmp_path / "run.log"), "--max", "--name", "v_max", "va", "vb")
    assert done.stdout.strip() == "v_max = 1"
    done = command("--log", str(tmp_path / "run.log"), "--min", "--name", "v_min", "va", "vb")
    assert done.stdout.strip() == "v_min = 0.5"
    for key in ("vgone", "vredo", "vtext"):
        done = command("--log", str(tmp_path / "run.log"), "--min", "--name", "v_min", "va", key)
        assert done.returncode != 0, key
