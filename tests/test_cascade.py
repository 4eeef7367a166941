# ==============================================================================
# test_cascade.py: Friis cascade budget
# ==============================================================================
import importlib.util
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
SCRIPT   = ROOT / "budget" / "cascade.py"
CASES    = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"

spec = importlib.util.spec_from_file_location("cascade", SCRIPT)
cascade = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cascade)


def command(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, capture_output=True, text=True)


def running(blocks, corner, count):
    return cascade.cascade(blocks[:count], corner)


def rounded(result):
    p1db = None if result.ip1db_dbm is None else round(result.ip1db_dbm, 1)
    return round(result.gain_db, 1), round(result.nf_db, 1), p1db


# ------------------------------------------------------------------------------
# Budget of the receiver
# ------------------------------------------------------------------------------

def test_budget_gives_the_cascade_rows_at_typical():
    blocks, corners = cascade.load_table(ROOT / "budget" / "blocks.toml")
    assert [block.name for block in blocks] == ["lna1", "lna2", "mixer", "ifbuf"]
    assert corners == ["tt", "ss_hot"]
    assert rounded(running(blocks, "tt", 2)) == (15.0, 4.1, -17.5)
    assert rounded(cascade.cascade(blocks, "tt")) == (9.0, 5.6, -21.8)


def test_budget_gives_the_cascade_rows_at_ss_hot():
    blocks, _ = cascade.load_table(ROOT / "budget" / "blocks.toml")
    assert rounded(running(blocks, "ss_hot", 2)) == (7.0, 5.7, None)
    whole = cascade.cascade(blocks, "ss_hot")
    assert round(whole.gain_db, 1) == -0.5
    assert whole.nf_db == pytest.approx(11.0, abs=0.2)
    assert whole.ip1db_dbm is None


def test_report_prints_rows_and_calls_the_receiver_nf_an_estimate():
    done = command()
    assert done.returncode == 0, done.stderr
    assert "Receiver gain 9.0 dB, NF 5.6 dB (estimate), input P1dB -21.8 dBm." in done.stdout
    assert "Receiver gain -0.5 dB, NF 11.1 dB (estimate)." in done.stdout
    assert "No block gives ip1db_dbm at ss_hot" in done.stdout
    assert "The receiver NF is an estimate." in done.stdout
    lna2 = next(line for line in done.stdout.splitlines() if line.split()[:1] == ["lna2"])
    assert lna2.split()[-3:] == ["15.0", "4.1", "-17.5"]


# ------------------------------------------------------------------------------
# Published and swapped cascades
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["cascade_rf_view.toml", "cascade_prime_calculator.toml"])
def test_published_example(name):
    data = tomllib.loads((FIXTURES / name).read_text())
    stages = [(stage.get("gain_db"), stage["nf_db"]) for stage in data["stage"]]
    factor = cascade.noise_factor(stages)
    assert factor == pytest.approx(data["source"]["noise_factor"], abs=0.002)
    assert 10 * math.log10(factor) == pytest.approx(data["source"]["nf_db"], abs=0.006)


@pytest.mark.parametrize("name", ["cascade_rf_view_reversed.toml", "cascade_prime_swapped.toml",
                                  "cascade_lna_swapped.toml"])
def test_swapped_order(name):
    data = tomllib.loads((CASES / name).read_text())
    expected = data.pop("expected")
    blocks, corners = cascade.parse_table(data)
    result = cascade.cascade(blocks, corners[0])
    assert result.gain_db == pytest.approx(expected["gain_db"], abs=1e-9)
    assert result.nf_db == pytest.approx(expected["nf_db"], abs=5e-4)
    if "ip1db_dbm" in expected:
        assert result.ip1db_dbm == pytest.approx(expected["ip1db_dbm"], abs=5e-4)
    else:
        assert result.ip1db_dbm is None


def test_block_without_p1db_is_left_out_and_named(tmp_path):
    table = tmp_path / "blocks.toml"
    table.write_text('[[block]]\nname = "amp"\ntt = { gain_db = 10.0, nf_db = 2.0, ip1db_dbm = -10.0 }\n'
                     '[[block]]\nname = "filter"\ntt = { gain_db = -3.0, nf_db = 3.0 }\n')
    blocks, _ = cascade.load_table(table)
    result = cascade.cascade(blocks, "tt")
    assert result.ip1db_dbm == pytest.approx(-10.0)
    assert result.left_out == ["filter"]
    done = command(str(table))
    assert done.returncode == 0, done.stderr
    assert "Input P1dB leaves out filter" in done.stdout


def test_gain_of_stage_without_p1db_still_counts():
    value, left_out = cascade.input_p1db_dbm([("pad", 10.0, None), ("amp", 0.0, 0.0)])
    assert value == pytest.approx(-10.0)
    assert left_out == ["pad"]


# ------------------------------------------------------------------------------
# Malformed tables
# ------------------------------------------------------------------------------

GOOD_BLOCK = '[[block]]\nname = "lna"\ntt = { gain_db = 10.0, nf_db = 2.0 }\n'


@pytest.mark.parametrize("text, message", [
    ('[[block]]\nname = "lna"\ntt = { gain_db = 10.0 }\n',                       "block lna.tt has no nf_db"),
    ('[[block]]\ntt = { gain_db = 10.0, nf_db = 2.0 }\n',                        "block 1 has no name"),
    ('[[block]]\nname = "lna"\ntt = { gain_db = "ten", nf_db = 2.0 }\n',         "block lna.tt.gain_db = 'ten' is not a number"),
    ('[[block]]\nname = "lna"\ntt = { gain_db = true, nf_db = 2.0 }\n',          "is not a number"),
    ("",                                                                          "holds no \\[\\[block\\]\\] entries"),
    ('[[block]]\nname = "lna"\ntt = { gain = 10.0, nf_db = 2.0 }\n',             "unknown key gain"),
    ('[[block]]\nname = "lna"\nss_hott = { gain_db = 1.0, nf_db = 2.0 }\n',      "unknown key ss_hott"),
    (GOOD_BLOCK + 'stages = 2\n',                                                 "unknown key stages"),
    ('stages = 2\n' + GOOD_BLOCK,                                                 "unknown top-level key stages"),
    (GOOD_BLOCK + GOOD_BLOCK,                                                     "appears twice"),
    (GOOD_BLOCK + '[[block]]\nname = "mixer"\nss_hot = { gain_db = 1.0, nf_db = 2.0 }\n', "no ss_hot targets"),
    ('[[block]]\nname = "lna"\n',                                                 "gives no corner"),
    ('[[block]\nname = "lna"\n',                                                  "not valid TOML"),
])
def test_malformed_table_fails(tmp_path, text, message):
    table = tmp_path / "blocks.toml"
    table.write_text(text)
    with pytest.raises(cascade.BudgetError, match=message):
        cascade.load_table(table)

    done = command(str(table))
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_missing_table_fails(tmp_path):
    done = command(str(tmp_path / "absent.toml"))
    assert done.returncode == 1
    assert "cannot read" in done.stderr
