# ==============================================================================
# test_estimate.py: receiver NF estimate from measured blocks
# ==============================================================================
import importlib.util
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, wrdata
from meas.inject import impedance
from meas.nf import BOLTZMANN, T0
from meas.noisepar import fit

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "budget" / "cascade.py"
CASES  = ROOT / "tests" / "cases"
IF     = 5.8e9

spec = importlib.util.spec_from_file_location("cascade", SCRIPT)
cascade = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cascade)


def simulate(deck, folder):
    done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


def module(name, *args):
    return subprocess.run([sys.executable, "-m", name, *args], cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# ------------------------------------------------------------------------------
# Injected test current
# ------------------------------------------------------------------------------

INJECT = ["--column", "v(node)", "--freq", "5.8e9", "--start", "3e-9", "--stop", "8e-9", "--current", "20e-6",
          "--name", "z"]


def test_injected_current_gives_series_rl_in_ngspice(tmp_path):
    simulate("inject_rl.sp", tmp_path)
    done = module("meas.inject", *INJECT, str(tmp_path / "inject_rl.txt"))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["z_re_ohm"] == pytest.approx(100.0, rel=2e-3)
    assert values["z_im_ohm"] == pytest.approx(2 * math.pi * IF * 2e-9, rel=2e-3)


def test_capacitive_node_reads_negative_reactance():
    time = np.linspace(0, 8e-9, 16001)
    z = complex(30, -120)
    voltage = np.real(z * -1j * 1e-3 * np.exp(2j * math.pi * IF * time))
    assert impedance(time, voltage, IF, 3e-9, 8e-9, 1e-3) == pytest.approx(z, rel=1e-4)


def test_injection_without_current_or_response_fails(tmp_path):
    time = np.linspace(0, 8e-9, 1601)
    with pytest.raises(MeasureError, match="not positive"):
        impedance(time, np.sin(2 * math.pi * IF * time), IF, 3e-9, 8e-9, 0.0)
    with pytest.raises(MeasureError, match="no response"):
        impedance(time, np.zeros_like(time), IF, 3e-9, 8e-9, 1e-3)
    wrdata.write(tmp_path / "tran.txt", "time", time, {"v(other)": np.sin(2 * math.pi * IF * time)})
    done = module("meas.inject", *INJECT, str(tmp_path / "tran.txt"))
    assert done.returncode == 1 and done.stdout == ""
    assert "no column v(node)" in done.stderr


# ------------------------------------------------------------------------------
# Noise parameters
# ------------------------------------------------------------------------------
# A series r1 and shunt r2 at 290 K have Zopt = sqrt(r1 (r1 + r2)),
# Fmin = 1 + 2 (r1 + Zopt) / r2 and Rn = r1 (r1 + r2) / r2.

R1 = 10.0
R2 = 1000.0


def tee_factor(z_source):
    return 1 + R1 / z_source.real + abs(z_source + R1) ** 2 / (z_source.real * R2)


def test_noise_parameters_of_a_resistive_tee_in_ngspice(tmp_path):
    simulate("noisepar_tee.sp", tmp_path)
    noise = sorted(str(path) for path in tmp_path.glob("tee_noise_*.txt"))
    assert len(noise) == 6
    done = module("meas.noisepar", "--freq", "5.8e9", "--ac", str(tmp_path / "tee_ac.txt"), "--input", "v(in)",
                  "--output", "v(out)", "--source", "vsrc", *noise)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    zopt = math.sqrt(R1 * (R1 + R2))
    assert values["zin_re_ohm"] == pytest.approx(R1 + R2, rel=1e-6)
    assert values["zin_im_ohm"] == pytest.approx(0.0, abs=1e-3)
    assert values["gain_db"] == pytest.approx(20 * math.log10(R2 / (R1 + R2)), abs=1e-4)
    assert values["nfmin_db"] == pytest.approx(10 * math.log10(1 + 2 * (R1 + zopt) / R2), abs=1e-4)
    assert values["rn_ohm"] == pytest.approx(R1 * (R1 + R2) / R2, rel=1e-4)
    assert values["zopt_re_ohm"] == pytest.approx(zopt, rel=1e-4)
    assert values["zopt_im_ohm"] == pytest.approx(0.0, abs=1e-3)


def test_fitted_parameters_predict_a_source_outside_the_set():
    sources = [complex(r, x) for r in (40, 90, 160) for x in (50, 300)]
    fmin, rn, yopt = fit([1 / z for z in sources], [tee_factor(z) for z in sources])
    other = complex(75, 180)
    predicted = cascade.noise_factor_at(fmin, rn, yopt, 1 / other)
    assert predicted == pytest.approx(tee_factor(other), rel=1e-9)


def noise_file(path, z_source, factor):
    density = math.sqrt(factor * 4 * BOLTZMANN * T0 * z_source.real)
    freq = [5.7e9, IF, 5.9e9]
    wrdata.write(path, "frequency", freq, {"inoise_spectrum": [density] * 3,
                                          "source_re": [z_source.real] * 3, "source_im": [z_source.imag] * 3})
    return str(path)


def ac_file(path, freq=(5.7e9, IF, 5.9e9)):
    count = len(freq)
    wrdata.write(path, "frequency", freq, {"v(in)": np.full(count, 0.5 + 0j), "v(out)": np.full(count, 0.25 + 0j),
                                          "i(vsrc)": np.full(count, -0.01 + 0j)})
    return str(path)


def test_synthetic_buffer_reads_back(tmp_path):
    sources = [complex(r, x) for r in (40, 90, 160) for x in (50, 300)]
    noise = [noise_file(tmp_path / f"noise_{index}.txt", z, tee_factor(z)) for index, z in enumerate(sources)]
    done = module("meas.noisepar", "--freq", "5.8e9", "--ac", ac_file(tmp_path / "ac.txt"), "--input", "v(in)",
                  "--output", "v(out)", "--source", "vsrc", *noise)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["zin_re_ohm"] == pytest.approx(50.0)
    assert values["gain_db"] == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("fault, message", [
    ("frequency", "no single point at 5.8e\\+09 Hz"),
    ("source",    "source resistance 0 ohm is not positive"),
    ("garbled",   "is not a number"),
    ("few",       "six or more"),
])
def test_bad_buffer_runs_fail(tmp_path, fault, message):
    sources = [complex(r, x) for r in (40, 90, 160) for x in (50, 300)]
    noise = [noise_file(tmp_path / f"noise_{index}.txt", z, tee_factor(z)) for index, z in enumerate(sources)]
    ac = ac_file(tmp_path / "ac.txt")
    if fault == "frequency":
        ac = ac_file(tmp_path / "ac.txt", freq=(5.0e9, 5.5e9, 6.0e9))
    elif fault == "source":
        noise[0] = noise_file(tmp_path / "noise_0.txt", complex(0, 50), 2.0)
    elif fault == "garbled":
        path = Path(noise[0])
        path.write_text(path.read_text().replace("e+09", "e+09x", 1))
    elif fault == "few":
        noise = noise[:4]
    done = module("meas.noisepar", "--freq", "5.8e9", "--ac", ac, "--input", "v(in)", "--output", "v(out)",
                  "--source", "vsrc", *noise)
    assert done.returncode == 1 and done.stdout == ""
    assert re.search(message, done.stderr), done.stderr


# ------------------------------------------------------------------------------
# Estimate arithmetic
# ------------------------------------------------------------------------------

def test_source_impedance_from_the_parallel_pair():
    source, load = complex(80, 230), complex(15, -280)
    both = 1 / (1 / source + 1 / load)
    assert cascade.source_impedance(both, load) == pytest.approx(source)
    assert cascade.source_impedance(both, source) == pytest.approx(load)
    with pytest.raises(cascade.BudgetError, match="not passive"):
        cascade.source_impedance(complex(100, 0), complex(50, 0))


def test_transducer_gain_known_answers():
    assert cascade.transducer_gain(complex(50, 0), complex(50, 0), 0.0, 50) == pytest.approx(1.0)
    assert cascade.transducer_gain(complex(50, 0), complex(1e12, 0), 0.0, 50) == pytest.approx(4.0)
    assert cascade.transducer_gain(complex(50, 0), complex(50, 0), 6.0, 100) == pytest.approx(10 ** 0.6 / 2)


def test_passive_noise_factor_at_two_temperatures():
    assert cascade.passive_noise_factor(2.0, 290.0) == pytest.approx(2.0)
    assert 10 * math.log10(cascade.passive_noise_factor(2.0, 358.15)) == pytest.approx(3.49, abs=0.005)


def known_blocks(**changes):
    """Matched 50 ohm stages: LNA 20 dB and F 2, mixer loss 10, buffer 0 dB and F 2.

    F = 2 + 9/100 + 1/10 = 2.19 at 290 K for the signal band alone. The image
    band is 10 dB down in the LNA with F 4, and 3 dB down in the mixer, so it
    adds (10 x 4 - 1) x 0.5 / 100 = 0.195.
    """
    values = dict(lna_gain_db=20.0, lna_nf_db=10 * math.log10(2), down_gain_db=-10.0,
                  z_parallel=complex(25, 0), z_buffer=complex(50, 0), buffer_voltage_gain_db=0.0,
                  buffer_nfmin_db=10 * math.log10(2), buffer_rn_ohm=20.0, buffer_zopt=complex(50, 0), kelvin=290.0,
                  lna_image_gain_db=10.0, lna_image_nf_db=10 * math.log10(4),
                  down_image_gain_db=-10.0 + 10 * math.log10(0.5))
    values.update(changes)
    return cascade.Measured(**values)


def test_estimate_of_known_blocks():
    result = cascade.estimate(known_blocks())
    assert result.z_source == pytest.approx(complex(50, 0))
    assert result.loss_db == pytest.approx(10.0)
    assert result.stages["mixer"] == pytest.approx((-10.0, 10.0))
    assert result.stages["ifbuf"] == pytest.approx((0.0, 10 * math.log10(2)))
    assert result.gain_db == pytest.approx(10.0)
    assert result.signal_nf_db == pytest.approx(10 * math.log10(2.19))
    assert result.image_factor == pytest.approx(0.195)
    assert result.nf_db == pytest.approx(10 * math.log10(2.385))


def test_hot_mixer_adds_noise():
    result = cascade.estimate(known_blocks(kelvin=358.15))
    mixer = 1 + 9 * 358.15 / 290
    image = (40 - 358.15 / 290) * 0.5 / 100
    assert result.stages["mixer"][1] == pytest.approx(10 * math.log10(mixer))
    assert result.nf_db == pytest.approx(10 * math.log10(2 + (mixer - 1) / 100 + 0.1 + image))


# Equal paths through an ideal mixer (L = 2 at 290 K) and a noiseless buffer
# give F = F_lna + 1/G + (G F_lna - 1)/G = 2 F_lna, so the image doubles the
# LNA's noise factor.
EQUAL_PATHS = dict(down_gain_db=-10 * math.log10(2), buffer_nfmin_db=0.0, buffer_rn_ohm=0.0,
                   lna_image_gain_db=20.0, lna_image_nf_db=10 * math.log10(2),
                   down_image_gain_db=-10 * math.log10(2))


def test_equal_image_and_signal_paths_add_3_db():
    result = cascade.estimate(known_blocks(**EQUAL_PATHS))
    assert result.signal_nf_db == pytest.approx(10 * math.log10(2.01))
    assert result.nf_db == pytest.approx(10 * math.log10(4.0))
    assert result.nf_db - 10 * math.log10(2) == pytest.approx(3.0, abs=0.011)


@pytest.mark.parametrize("signal_db, image_db, ratio", [(-10.0, -13.0103, 0.5), (-13.0103, -10.0, 2.0)])
def test_image_term_follows_the_downconverter_gain_ratio(signal_db, image_db, ratio):
    result = cascade.estimate(known_blocks(down_gain_db=signal_db, down_image_gain_db=image_db))
    assert result.image_factor == pytest.approx(39 * ratio / 100, rel=1e-4)


def test_image_term_takes_the_lna_output_noise():
    gain = cascade.estimate(known_blocks(lna_image_gain_db=20.0, lna_image_nf_db=10 * math.log10(2)))
    noise = cascade.estimate(known_blocks(lna_image_gain_db=10 * math.log10(2), lna_image_nf_db=20.0))
    assert gain.image_factor == pytest.approx((200 - 1) * 0.5 / 100)
    assert noise.image_factor == pytest.approx(gain.image_factor)
    quiet = cascade.estimate(known_blocks(lna_image_gain_db=0.0, lna_image_nf_db=0.0))
    assert quiet.image_factor == pytest.approx(0.0, abs=1e-12)
    assert quiet.nf_db == pytest.approx(quiet.signal_nf_db)


def test_stage_order_matters():
    low_first = cascade.noise_factor([(20.0, 3.0), (-10.0, 10.0)])
    loss_first = cascade.noise_factor([(-10.0, 10.0), (20.0, 3.0)])
    assert loss_first > 5 * low_first


def test_mixer_with_gain_fails():
    with pytest.raises(cascade.BudgetError, match="available gain"):
        cascade.estimate(known_blocks(down_gain_db=3.0))


# ------------------------------------------------------------------------------
# Measured folder
# ------------------------------------------------------------------------------

KNOWN_LOGS = {
    "lna_sp":        "s21_ripple_db = 1\ns21_60_db = 20\nmu_min = 1.2\n",
    "lna_noise":     "nf_db = 3.0103\n",
    "down_cg":       "gate_peak_v = 1.1\ncg_db = -10\n",
    "down_zif":      "zpar_re_ohm = 25\nzpar_im_ohm = 0\n",
    "ifbuf_noise":   "zin_re_ohm = 50\nzin_im_ohm = 0\ngain_db = 0\nnfmin_db = 3.0103\nrn_ohm = 20\n"
                     "zopt_re_ohm = 50\nzopt_im_ohm = 0\n",
    "lna_image":     "nf_image_db = 6.0206\ngain_image_db = 10\nnf_60_db = 3.0103\ngain_60_db = 20\n",
    "down_cg_image": "gate_peak_v = 1.1\ncg_db = -13.0103\n",
}


def measured_folder(root, corners=("tt",), temp=16.85, **replace):
    for corner in corners:
        for bench, text in {**KNOWN_LOGS, **replace}.items():
            run = root / "spec" / bench / corner
            run.mkdir(parents=True, exist_ok=True)
            if text is not None:
                (run / "post.log").write_text(text)
        (root / "spec" / "down_cg" / corner / "run.sp").write_text(f"* run at {corner}\n.temp {temp}\n.end\n")
    return root


def one_corner_table(tmp_path):
    table = tmp_path / "blocks.toml"
    table.write_text("".join(f'[[block]]\nname = "{name}"\ntt = {{ gain_db = {gain}, nf_db = {nf} }}\n'
                             for name, gain, nf in [("lna1", 10.0, 2.0), ("lna2", 10.0, 3.0), ("mixer", -7.0, 9.0),
                                                    ("ifbuf", 1.0, 8.0)]))
    return table


def test_measured_folder_reads_known_figures(tmp_path):
    folder = measured_folder(tmp_path / "runs")
    measured = cascade.load_measured(folder, "tt")
    assert measured.lna_gain_db == 20.0 and measured.down_gain_db == -10.0
    assert measured.z_parallel == complex(25, 0) and measured.buffer_zopt == complex(50, 0)
    assert measured.kelvin == pytest.approx(290.0)
    assert measured.lna_image_gain_db == 10.0 and measured.down_image_gain_db == -13.0103
    assert cascade.estimate(measured).nf_db == pytest.approx(10 * math.log10(2.385), abs=1e-4)


def test_command_prints_the_estimate_beside_the_plan(tmp_path):
    folder = measured_folder(tmp_path / "runs")
    done = subprocess.run([sys.executable, str(SCRIPT), str(one_corner_table(tmp_path)), "--measured", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "Receiver NF estimate 3.77 dB at tt (single sideband, image noise counted), against the plan's" in done.stdout
    assert "Image band at 48.4 GHz adds 0.195 to the noise factor, 0.37 dB over 3.40 dB." in done.stdout
    mixer = next(line for line in done.stdout.splitlines() if line.split()[:2] == ["mixer", "schematic"])
    assert mixer.split()[2:] == ["-10.00", "10.00", "-7.0", "9.0"]


@pytest.mark.parametrize("replace, message", [
    ({"down_zif": None},                                      "down_zif/tt/post.log: cannot read"),
    ({"lna_noise": "nf = 3.0\n"},                             "no nf_db printed"),
    ({"lna_noise": "nf_db = 3.0x\n"},                         "nf_db = 3.0x is not a number"),
    ({"lna_noise": "nf_db = nan\n"},                          "is not a number"),
    ({"down_cg": "cg_db = -10\ncg_db = -9\n"},                "printed twice"),
    ({"down_zif": "zpar_re_ohm = 50\nzpar_im_ohm = 0\n"},     "leaves no source"),
    ({"down_zif": "zpar_re_ohm = 0\nzpar_im_ohm = 0\n"},      "0 ohm leaves the source undefined"),
    ({"lna_image": None},                                     "lna_image/tt/post.log: cannot read"),
    ({"down_cg_image": None},                                 "down_cg_image/tt/post.log: cannot read"),
    ({"lna_image": "nf_60_db = 3\ngain_60_db = 20\n"},        "no gain_image_db printed"),
    ({"lna_image": "gain_image_db = 10\nnf_image_db = x\n"},  "nf_image_db = x is not a number"),
])
def test_bad_measured_figures_fail(tmp_path, replace, message):
    folder = measured_folder(tmp_path / "runs", **replace)
    done = subprocess.run([sys.executable, str(SCRIPT), str(one_corner_table(tmp_path)), "--measured", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert re.search(message, done.stderr), done.stderr


def test_missing_corner_and_temperature_fail(tmp_path):
    folder = measured_folder(tmp_path / "runs")
    with pytest.raises(cascade.BudgetError, match="ss_hot/post.log: cannot read"):
        cascade.load_measured(folder, "ss_hot")
    (folder / "spec" / "down_cg" / "tt" / "run.sp").write_text("* no temperature\n.end\n")
    with pytest.raises(cascade.BudgetError, match="no .temp line"):
        cascade.load_measured(folder, "tt")


# ------------------------------------------------------------------------------
# Copies in the benches
# ------------------------------------------------------------------------------

def element(text, name):
    lines = [line.split("$")[0].split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0]


def test_buffer_bench_keeps_the_output_match_of_the_downconverter():
    cell = (ROOT / "cells" / "downconv.sp").read_text()
    bench = (ROOT / "benches" / "ifbuf_noise.sp").read_text()
    assert element(bench, "xlout") == element(cell, "xlout")


def netlist(bench, stop=None):
    lines = (ROOT / "benches" / bench).read_text().splitlines()[1:]
    if stop is not None:
        lines = lines[:lines.index(stop)]
    return [line for line in lines if line.strip() and not line.startswith("*")]


def test_image_conversion_bench_moves_only_the_rf_tone():
    signal, image = netlist("down_cg.sp"), netlist("down_cg_image.sp")
    assert len(signal) == len(image)
    assert [(a, b) for a, b in zip(signal, image) if a != b] == [
        ("vrf   rf_src 0 dc 0 sin(0 0.063246 60e9)", "vrf   rf_src 0 dc 0 sin(0 0.063246 48.4e9)")]


def test_image_noise_bench_keeps_the_lna_noise_circuit():
    assert netlist("lna_image.sp", ".control") == netlist("lna_noise.sp", ".control")



def bench_names(path):
    with open(path, "rb") as config:
        return {bench["name"] for bench in tomllib.load(config).get("bench", [])}


def test_estimate_benches_are_kept_out_of_ci():
    ci = set().union(*(bench_names(path) for path in (ROOT / "signoff").glob("*.toml")
                       if not path.name.endswith(".limits.toml")))
    estimate = bench_names(ROOT / "budget" / "estimate.toml")
    assert estimate == {"down_zif", "ifbuf_noise", "lna_image", "down_cg_image"}
    assert not estimate & ci
    make = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("NF_BENCHES"))
    assert set(make.split(":=")[1].split()) == set(cascade.FIGURES) <= ci | estimate
