# ==============================================================================
# test_wrdata.py: reading ngspice wrdata tables
# ==============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, wrdata

CASES = Path(__file__).parent / "cases"


def simulate(deck, folder):
    done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.fixture(scope="module")
def format_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrdata")
    simulate("wrdata_format.sp", folder)
    return folder


# ------------------------------------------------------------------------------
# Files written by ngspice
# ------------------------------------------------------------------------------

def test_complex_vectors_of_ac_run(format_run):
    table = wrdata.read(format_run / "wrdata_ac.txt")
    assert table.scale_name == "frequency"
    assert table.names() == ["v(OUT)", "vm(out)", "ratio_named_past_its_field", "ratio", "v(in) - v(out)"]

    expected = 1 / (1 + 2j * np.pi * table.scale * 1e3 * 1e-12)
    assert np.allclose(table.complex("v(OUT)"), expected, rtol=1e-8)
    assert np.allclose(table.complex("ratio"), expected, rtol=1e-8)
    assert np.allclose(table.complex("ratio_named_past_its_field"), expected, rtol=1e-8)
    assert np.allclose(table.complex("v(in) - v(out)"), 1 - expected, rtol=1e-8)
    assert np.allclose(table.real("vm(out)"), np.abs(expected), rtol=1e-8)


def test_real_vectors_of_transient(format_run):
    table = wrdata.read(format_run / "wrdata_tran.txt")
    assert table.scale_name == "time"
    assert table.names() == ["v(in)", "v(out)"]
    assert np.allclose(table.real("v(in)"), np.sin(2 * np.pi * 1e9 * table.scale), atol=1e-6)


def test_lookup_ignores_case_and_voltage_wrapper(format_run):
    table = wrdata.read(format_run / "wrdata_ac.txt")
    assert table.vector("v(out)") is table.vector("v(OUT)")
    assert table.vector("OUT") is table.vector("v(OUT)")
    assert table.vector("v(ratio)") is table.vector("ratio")


# ------------------------------------------------------------------------------
# Layout details
# ------------------------------------------------------------------------------

def test_write_and_read_back(tmp_path):
    freq = np.array([1e9, 2e9, 3e9])
    gain = np.array([1 + 2j, -3 - 4j, 5e-3 - 6e-9j])
    wrdata.write(tmp_path / "table.txt", "frequency", freq, {"gain": gain, "level": np.abs(gain)})
    table = wrdata.read(tmp_path / "table.txt")
    assert np.allclose(table.scale, freq, rtol=1e-10)
    assert np.allclose(table.complex("gain"), gain, rtol=1e-10)
    assert np.allclose(table.real("level"), np.abs(gain), rtol=1e-10)


def test_repeated_scale_is_dropped(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency v(a) v(a) frequency v(b)\n"
                    " 1e9 1 2 1e9 3\n"
                    " 2e9 4 5 2e9 6\n")
    table = wrdata.read(path)
    assert table.names() == ["v(a)", "v(b)"]
    assert list(table.complex("v(a)")) == [1 + 2j, 4 + 5j]


@pytest.mark.parametrize("text, message", [
    ("",                                           "empty"),
    (" time v(a)\n",                               "no data rows"),
    (" 0 1\n 1 2\n",                               "wr_vecnames"),
    (" time v(a)\n 0 1\n 1e-9 2.0e+0x\n",          "not a number"),
    (" time v(a)\n 0 1\n 1e-9\n",                  "values where"),
    (" time v(a)\n 0 1\n 1e-9 nan\n",              "not finite"),
    (" time v(a) v(b)\n 0 1 2 3\n",                "names for"),
    (" frequency v(a) v(a) v(a)\n 1 2 3 4\n",      "cannot be told apart"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n",           "appears twice"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        wrdata.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        wrdata.read(tmp_path / "absent.txt")


def test_scale_is_checked(format_run):
    wrdata.read(format_run / "wrdata_tran.txt").check_scale("time")
    with pytest.raises(MeasureError, match="scale is frequency where time was expected"):
        wrdata.read(format_run / "wrdata_ac.txt").check_scale("time")


def test_missing_column_and_wrong_kind_fail(format_run):
    table = wrdata.read(format_run / "wrdata_ac.txt")
    with pytest.raises(MeasureError, match=r"no column v\(if_out\)"):
        table.vector("v(if_out)")
    with pytest.raises(MeasureError, match="complex where a real"):
        table.real("ratio")
    with pytest.raises(MeasureError, match="real where a complex"):
        table.complex("vm(out)")
