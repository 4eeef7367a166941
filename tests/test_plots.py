# ==============================================================================
# test_plots.py: datasheet plot script
# ==============================================================================
import importlib.util
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, wrdata
from meas.nf import BOLTZMANN, T0

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

P1DB_POST = ("python3 -m meas.p1db --column 'v(if_out)' --freq 5.8e9 --start 3e-9 --stop 8e-9 --load 50 "
             "--prf-dbm -40 -30 --name ip1db_dbm $SIGNOFF_DIR/if_p1.txt $SIGNOFF_DIR/if_p2.txt")

# gain falls 0.4 dB at -25 dBm and 1.3 dB at -20 dBm, so P1dB = -25 + 5 x 0.6/0.9
POWERS   = [-40.0, -30.0, -25.0, -20.0, -15.0]
GAINS    = [12.0, 11.9, 11.6, 10.7, 9.0]
P1DB_DBM = -25 + 5 * 0.6 / 0.9


# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

def test_post_options_split_options_from_files():
    options, files = plots.post_options(P1DB_POST)
    assert files == ["if_p1.txt", "if_p2.txt"]
    assert plots.numbers(options, "--prf-dbm", 2) == [-40.0, -30.0]
    assert plots.tone(options) == ("v(if_out)", 5.8e9, 3e-9, 8e-9, 50.0)
    assert plots.text(options, "--name") == "ip1db_dbm"


def test_windows_one_for_all_files_or_one_for_each():
    options, files = plots.post_options(P1DB_POST)
    assert plots.windows(options, len(files)) == [(3e-9, 8e-9), (3e-9, 8e-9)]
    options, files = plots.post_options(P1DB_POST.replace("--start 3e-9 --stop 8e-9",
                                                          "--start 8e-9 38e-9 --stop 13e-9 43e-9"))
    assert plots.windows(options, len(files)) == [(8e-9, 13e-9), (38e-9, 43e-9)]
    options, files = plots.post_options(P1DB_POST.replace("--start 3e-9", "--start 8e-9 38e-9 9e-9"))
    with pytest.raises(MeasureError, match="3 values where 2"):
        plots.windows(options, len(files))


def test_post_options_stop_at_a_second_command():
    options, files = plots.post_options("python3 -m meas.worst --log $SIGNOFF_DIR/run.log --min a "
                                        "&& python3 -m meas.worst --max b")
    assert files == ["run.log"]
    assert "--max" not in options


@pytest.mark.parametrize("post", [
    "",
    "python3 benches/fft.py $SIGNOFF_DIR/a.txt",
    "python3 -m meas.cg stray --freq 1 $SIGNOFF_DIR/a.txt",
    "python3 -m meas.cg --freq 1",
    "python3 -m meas.cg --freq '1 $SIGNOFF_DIR/a.txt",
])
def test_garbled_post_commands_fail(post):
    with pytest.raises(MeasureError):
        plots.post_options(post)


def test_missing_short_or_garbled_numbers_fail():
    options, _ = plots.post_options(P1DB_POST)
    with pytest.raises(MeasureError, match="no --band"):
        plots.numbers(options, "--band", 2)
    with pytest.raises(MeasureError, match="2 values where 7"):
        plots.numbers(options, "--prf-dbm", 7)
    with pytest.raises(MeasureError, match="not a list of numbers"):
        plots.numbers(options, "--column")


def test_the_receiver_posts_give_what_the_plots_read():
    runs = plots.Runs(plots.RUNS)
    options, files = runs.post("rx_p1db")
    assert len(plots.numbers(options, "--prf-dbm", len(files))) == 5
    _, files = runs.post("rx_band")
    assert sorted(plots.BAND_GHZ[name] for name in files) == [57.0, 60.0, 62.0]
    assert plots.numbers(runs.post("lna_sp")[0], "--band", 2) == [57e9, 62e9]
    assert runs.limit("lna_nf") == 6
    with pytest.raises(MeasureError, match="no post command"):
        runs.post("rx_dc")
    with pytest.raises(MeasureError, match="no limit for row"):
        runs.limit("no_such_row")


def test_each_corner_runs_its_benches_once():
    benches = plots.needs(plots.PLOTS)
    assert list(benches) == ["tt", "ss_hot", "ff_cold"]
    assert benches["tt"] == ["lna_sp", "lna_noise", "rx_p1db", "rx_band"]
    assert benches["ss_hot"] == ["lna_sp", "lna_noise", "rx_band"]


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_compression_gives_the_ideal_line_and_p1db_in_either_order(order):
    inputs, outputs, ideal, (p1db_in, p1db_out) = plots.compression(POWERS[::order], GAINS[::order])
    assert list(inputs) == POWERS
    assert outputs == pytest.approx(np.add(POWERS, GAINS))
    assert ideal == pytest.approx(np.add(POWERS, 12.0))
    assert p1db_in == pytest.approx(P1DB_DBM)
    assert p1db_out == pytest.approx(P1DB_DBM + 11.0)


def test_compression_fails_on_unequal_lists_or_no_compression():
    with pytest.raises(MeasureError, match="5 powers for 4 gains"):
        plots.compression(POWERS, GAINS[:4])
    with pytest.raises(MeasureError, match="never falls"):
        plots.compression(POWERS, [12.0] * 5)


def test_noise_figure_curve_reads_a_3_db_source_at_every_point():
    freq = np.linspace(55e9, 65e9, 11)
    density = np.full(freq.size, math.sqrt(2 * 4 * BOLTZMANN * T0 * 50))
    assert plots.noise_figure_curve(freq, density, 50) == pytest.approx(np.full(11, 10 * math.log10(2)))
    assert plots.noise_figure_curve(freq, density, 100) == pytest.approx(np.zeros(11), abs=1e-9)


# ------------------------------------------------------------------------------
# Whole script on made-up runs
# ------------------------------------------------------------------------------

def write_transient(path, gain_db, prf_dbm, bench):
    """A steady tone that covers every read window of the bench's post command."""
    options, _ = plots.Runs(plots.RUNS).post(bench)
    stop = max(float(value) for value in options["--stop"])
    peak = math.sqrt(2 * 50 * 1e-3 * 10 ** ((gain_db + prf_dbm) / 10))
    time = np.linspace(0, stop, int(round(stop / 1e-12)) + 1)
    values = peak * np.sin(2 * math.pi * 5.8e9 * time) + 0.3 * np.cos(2 * math.pi * 60e9 * time)
    wrdata.write(path, "time", time, {"v(if_out)": values})


def make_runs(folder):
    freq = np.linspace(1e9, 120e9, 120)
    for corner, gain in (("tt", 10.0), ("ss_hot", 6.0), ("ff_cold", 14.0)):
        sp = folder / corner / "spec" / "lna_sp" / corner
        sp.mkdir(parents=True)
        s21 = np.full(freq.size, 10 ** (gain / 20), dtype=complex)
        s11 = np.full(freq.size, 0.2 + 0j)
        wrdata.write(sp / "lna_sp.txt", "frequency", freq,
                     {"S_1_1": s11, "S_2_1": s21, "S_1_2": s11 * 0.01, "S_2_2": s11})

        noise = folder / corner / "spec" / "lna_noise" / corner
        noise.mkdir(parents=True)
        band = np.linspace(55e9, 65e9, 11)
        wrdata.write(noise / "lna_noise.txt", "frequency", band,
                     {"inoise_spectrum": np.full(11, math.sqrt(2 * 4 * BOLTZMANN * T0 * 50))})

        band_folder = folder / corner / "spec" / "rx_band" / corner
        band_folder.mkdir(parents=True)
        for name in plots.BAND_GHZ:
            write_transient(band_folder / name, gain, -30, "rx_band")

    p1db = folder / "tt" / "spec" / "rx_p1db" / "tt"
    p1db.mkdir(parents=True)
    for index, (power, gain) in enumerate(zip([-40, -30, -26, -23, -20],
                                              [10.0, 10.0, 9.9, 9.6, 8.8]), start=1):
        write_transient(p1db / f"if_p{index}.txt", gain, power, "rx_p1db")


def make_records(folder):
    folder.mkdir(parents=True)
    powers = [-40, -30, -26, -23, -20, -17, -14]
    rows = "\n".join(f"{power},{gain}" for power, gain in zip(powers, [10.0, 10.0, 9.9, 9.5, 8.7, 7.4, 5.9]))
    (folder / "compression_tt.csv").write_text("pin_dbm,model_gain_db\n" + rows + "\n")
    rows = "\n".join(f"{57 + 0.2 * index:.1f},{10 - 0.1 * index}" for index in range(26))
    (folder / "cg_rf_tt.csv").write_text("rf_ghz,model_cg_db\n" + rows + "\n")
    rows = "\n".join(f"{4.7 + 0.2 * index:.1f},-3,-2.5,-2,-2.2" for index in range(12))
    (folder / "if_response_tt.csv").write_text("if_ghz,transistor_54.2,model_51.2,model_54.2,model_56.2\n" + rows + "\n")


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_made_up_runs_give_png_files_of_the_datasheet_size(tmp_path):
    make_runs(tmp_path / "runs")
    make_records(tmp_path / "records")
    assert plots.main(["--reuse", "--runs", str(tmp_path / "runs"), "--doc", str(tmp_path),
                       "--records", str(tmp_path / "records")]) == 0
    for name, *_ in plots.PLOTS:
        assert png_size(tmp_path / name) == (640, 420)


def test_band_gains_read_each_transient_at_its_rf_frequency(tmp_path):
    make_runs(tmp_path / "runs")
    freq, gains = plots.band_gains(plots.Runs(tmp_path / "runs"), "ss_hot")
    assert sorted(freq) == [57.0, 60.0, 62.0]
    assert gains == pytest.approx([6.0] * 3, abs=0.01)


def test_a_missing_record_fails(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    make_records(tmp_path / "records")
    (tmp_path / "records" / "cg_rf_tt.csv").unlink()
    assert plots.main(["--reuse", "--runs", str(tmp_path / "runs"), "--doc", str(tmp_path),
                       "--records", str(tmp_path / "records")]) == 1
    assert "cg_rf_tt.csv" in capsys.readouterr().err


def test_a_missing_run_fails(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    (tmp_path / "runs" / "ff_cold" / "spec" / "lna_noise" / "ff_cold" / "lna_noise.txt").unlink()
    assert plots.main(["--reuse", "--runs", str(tmp_path / "runs"), "--doc", str(tmp_path)]) == 1
    assert "lna_noise.txt" in capsys.readouterr().err
