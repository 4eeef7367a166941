# ==============================================================================
# test_model.py: model fit, figures and block measurements
# ==============================================================================
import math
import re
import shlex
import tomllib
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, wrdata
from model import bench, fit, records

ROOT = Path(__file__).resolve().parents[1]


def fundamental(amplitude, vsat, sharpness, points=4096):
    """Fundamental of the limiter by FFT, independent of fit.describing_gain."""
    wave = amplitude * np.sin(2 * np.pi * np.arange(points) / points)
    spectrum = np.fft.rfft(fit.compress(wave, vsat, sharpness))
    return 2 * abs(spectrum[1]) / points


# ------------------------------------------------------------------------------
# Limiter
# ------------------------------------------------------------------------------

def test_describing_gain_matches_fft():
    for amplitude in (0.01, 0.1, 0.3, 1.0):
        expected = fundamental(amplitude, 0.2, 1.5) / amplitude
        assert fit.describing_gain(amplitude, 0.2, 1.5)[0] == pytest.approx(expected, rel=1e-4)


def test_describing_gain_is_one_when_small():
    assert fit.describing_gain(1e-4, 1.0, 1.0)[0] == pytest.approx(1.0, abs=1e-6)


def test_compression_fit_recovers_limiter():
    amplitudes = np.array([0.02, 0.1, 0.2, 0.3])
    gains = np.array([fundamental(a, 0.15, 2.0) / a for a in amplitudes])
    limit, error = fit.fit_compression(amplitudes, 20 * np.log10(gains / gains[0]))
    assert limit["vsat"] == pytest.approx(0.15, rel=0.01)
    assert limit["sharpness"] == pytest.approx(2.0, abs=0.05)
    assert error < 0.01


def test_compression_fit_one_db_point():
    # sharpness 1 falls 1 dB where the limiter's input amplitude is 0.748 vsat
    amplitudes = np.array([0.001, 0.0748])
    limit, _ = fit.fit_compression(amplitudes, [0.0, -1.0])
    assert 20 * math.log10(fit.describing_gain(0.0748, limit["vsat"], limit["sharpness"])[0]) == pytest.approx(-1.0, abs=0.02)
    assert fit.describing_gain(2 * 0.0748, limit["vsat"], limit["sharpness"])[0] < 10 ** (-2.5 / 20)


def test_compression_fit_without_compression_sets_a_ceiling():
    limit, error = fit.fit_compression([0.01, 0.1, 0.2], [0.0, 0.0, 0.01])
    assert limit["vsat"] >= 10
    assert error == 0


def test_compression_fit_refuses_bad_levels():
    with pytest.raises(MeasureError):
        fit.fit_compression([0.1], [0.0])
    with pytest.raises(MeasureError):
        fit.fit_compression([0.2, 0.1], [0.0, -1.0])
    with pytest.raises(MeasureError):
        fit.fit_compression([0.1, 0.2], [0.5, -1.0])
    with pytest.raises(MeasureError):
        fit.fit_compression([0.1, 0.2, 0.3], [0.0, -1.0])


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def test_lna_band_fit_recovers_resonators():
    freq = np.linspace(48e9, 72e9, 25)
    measured = 20 * np.log10(np.abs(fit.lna_response(freq, 52e9, 2.5, 60e9, 3.0))) + 14.0
    band, error = fit.fit_lna_band(freq, measured)
    assert error < 0.02
    assert band["f1"] == pytest.approx(52e9, rel=0.01)
    assert band["f2"] == pytest.approx(60e9, rel=0.01)
    assert band["q2"] == pytest.approx(3.0, rel=0.05)


def test_if_response_fit_recovers_low_pass():
    freq = np.array(bench.IF_TONES)
    measured = 20 * np.log10(np.abs(fit.low_pass(freq, 6.3e9, 2.3))) - 4.0
    response, error = fit.fit_if_response(freq, measured)
    assert error < 0.01
    assert response["f0"] == pytest.approx(6.3e9, rel=0.01)
    assert response["q"] == pytest.approx(2.3, rel=0.02)


def test_band_pass_is_unity_at_centre():
    assert abs(fit.band_pass(60e9, 60e9, 2.0)) == pytest.approx(1.0)
    assert abs(fit.low_pass(1.0, 6e9, 2.0)) == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Ports and figures
# ------------------------------------------------------------------------------

def test_impedance_from_reflection():
    assert fit.impedance(0) == pytest.approx(50)
    assert fit.impedance(1 / 3) == pytest.approx(100)


def test_source_impedance_keeps_sign_of_reactance():
    load = 30 - 20j
    emf = -1j * 0.1
    port = emf * load / (load + fit.Z0)
    assert fit.source_impedance(emf, port) == pytest.approx(load)


def test_error_is_a_magnitude_either_way():
    assert fit.error_db(12.5, 10.0) == pytest.approx(2.5)
    assert fit.error_db(7.5, 10.0) == pytest.approx(2.5)


def test_ripple_either_order():
    assert fit.ripple_db([-2.0, -4.5, -3.0]) == pytest.approx(2.5)
    assert fit.ripple_db([-4.5, -2.0]) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        fit.ripple_db([-2.0])


# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------

def tone_file(path, column, tones, stop):
    time = np.arange(0, stop, 0.5e-12)
    values = sum(amplitude * np.sin(2 * np.pi * freq * time) for freq, amplitude in tones)
    wrdata.write(path, "time", time, {column: values})


def test_if_response_of_known_tones(tmp_path):
    # -30 dBm available from 20 mV EMF; 2 mV peak across 50 ohm is -44.0 dBm
    amplitudes = [0.002 * (1 + index / 11) for index in range(12)]
    tone_file(tmp_path / "down_if.txt", "v(if_out)", zip(bench.IF_TONES, amplitudes), 13.2e-9)
    gains = bench.if_response_db(tmp_path / "down_if.txt", bench.IF_TONE_EMF)
    assert gains[0] == pytest.approx(-13.979, abs=0.01)
    assert gains[-1] - gains[0] == pytest.approx(20 * math.log10(2), abs=0.01)


def receiver_file(path, peak, drift_db=0.0, tau=20e-9):
    """An IF tone whose level settles by drift_db with time constant tau, and a supply current."""
    time = np.arange(0, bench.RX_STOP + 0.1e-9, 0.5e-12)
    level = peak * 10 ** (drift_db * np.exp(-time / tau) / 20)
    wrdata.write(path, "time", time, {"v(if_out)": level * np.sin(2 * np.pi * bench.F_IF * time),
                                      "i(vdd)": np.full(time.size, -8e-3)})


def test_rx_cg_of_known_tone(tmp_path):
    # 20 mV EMF is -30 dBm; 31.6 mV peak across 50 ohm is -20 dBm
    receiver_file(tmp_path / "if_60.txt", 0.0316228)
    assert bench.rx_cg_db(tmp_path) == pytest.approx(10.0, abs=0.01)
    assert bench.rx_cg_db(tmp_path, settled=False) == pytest.approx(10.0, abs=0.01)


def test_rx_cg_refuses_a_drifting_run(tmp_path):
    receiver_file(tmp_path / "if_60.txt", 0.0316228, drift_db=0.5)
    with pytest.raises(MeasureError):
        bench.rx_cg_db(tmp_path)
    # unchecked, the window reads the drift left at its middle
    assert bench.rx_cg_db(tmp_path, settled=False) == pytest.approx(10.0 + 0.5 * math.exp(-15.5 / 20), abs=0.02)


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.rx_cg_db(tmp_path)
    with pytest.raises(MeasureError):
        bench.lna_tones(tmp_path)
    with pytest.raises(MeasureError):
        bench.down_levels(tmp_path)


def test_lna_tones_read_each_level(tmp_path):
    time = np.arange(0, bench.LNA_WINDOW[1] + 0.1e-9, 0.1e-12)
    outputs = [0.05, 0.2, 0.3]
    for index, amplitude in enumerate(outputs, start=1):
        wave = amplitude * np.sin(2 * np.pi * bench.F_RF * time)
        wrdata.write(tmp_path / f"lna_tone_{index}.txt", "time", time, {"v(rf_out)": wave})
    assert bench.lna_tones(tmp_path) == pytest.approx(outputs, rel=1e-3)


def down_levels_files(path, zin, source_scale=1.0, stop=None):
    time = np.arange(0, stop or bench.WINDOW[1] + 0.1e-9, 0.5e-12)
    ratio = zin / (zin + fit.Z0)
    for index, (emf, base, out) in enumerate(zip(bench.DOWN_EMF, (0.02, 0.06, 0.1), (0.01, 0.03, 0.04)), start=1):
        source = emf * source_scale * np.sin(2 * np.pi * bench.F_RF * time)
        # port voltage of the divider Zin / (Zin + Z0), its phase shift included
        port = emf * abs(ratio) * np.sin(2 * np.pi * bench.F_RF * time + np.angle(ratio))
        wrdata.write(path / f"down_level_{index}.txt", "time", time,
                     {"v(if_out)": out * np.sin(2 * np.pi * bench.F_IF * time),
                      "v(xdown.buf_in)": base * np.sin(2 * np.pi * bench.F_IF * time),
                      "v(rf)": port, "v(rf_src)": source})


def test_down_levels_read_the_port_impedance(tmp_path):
    down_levels_files(tmp_path, 42.0 - 10.0j)
    rows = bench.down_levels(tmp_path)
    for row, base, out in zip(rows, (0.02, 0.06, 0.1), (0.01, 0.03, 0.04)):
        assert row["zin"] == pytest.approx(42.0 - 10.0j, abs=0.05)
        assert row["base"] == pytest.approx(base, rel=1e-3)
        assert row["out"] == pytest.approx(out, rel=1e-3)
    down_levels_files(tmp_path, 30.0 + 20.0j)
    assert bench.down_levels(tmp_path)[2]["zin"] == pytest.approx(30.0 + 20.0j, abs=0.05)


def test_down_levels_refuse_a_wrong_source(tmp_path):
    down_levels_files(tmp_path, 42.0 - 10.0j, source_scale=2.0)
    with pytest.raises(MeasureError):
        bench.down_levels(tmp_path)


def test_down_levels_refuse_a_short_run(tmp_path):
    down_levels_files(tmp_path, 42.0 - 10.0j, stop=bench.WINDOW[0] + 1e-9)
    with pytest.raises(MeasureError):
        bench.down_levels(tmp_path)


# ------------------------------------------------------------------------------
# Decks against the bench's stimuli
# ------------------------------------------------------------------------------

def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def tones(text):
    return [(float(freq) * 1e9, float(emf)) for emf, freq in re.findall(r"^vrf\d+ .*sin\(0 ([\d.]+) ([\d.]+)e9", text, re.M)]


def foreach(text):
    return tuple(float(value) for value in re.search(r"^foreach emf (.+)$", text, re.M).group(1).split())


def tran_stop(text):
    stops = re.findall(r"^\s*tran \S+ ([\d.]+)n", text, re.M)
    assert stops, "no transient"
    return min(float(stop) * 1e-9 for stop in stops)


def test_level_decks_use_the_bench_levels():
    assert foreach(deck("lna_tone")) == bench.LNA_EMF
    assert foreach(deck("down_levels")) == bench.DOWN_EMF
    assert tran_stop(deck("lna_tone")) >= bench.LNA_WINDOW[1]
    assert tran_stop(deck("down_levels")) >= bench.WINDOW[1]


def test_lna_window_holds_whole_periods():
    cycles = (bench.LNA_WINDOW[1] - bench.LNA_WINDOW[0]) * bench.F_RF
    assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_receiver_windows_hold_whole_periods():
    for window in (bench.WINDOW, bench.RX_WINDOW):
        for freq in (bench.F_RF, bench.F_LO, bench.F_IF):
            cycles = (window[1] - window[0]) * freq
            assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_decks_use_the_bench_stimuli():
    assert f"sin(0 {bench.LO_EMF} 54.2e9)" in deck("down_levels")
    assert f"sin(0 {bench.RX_EMF} 60e9)" in deck("rx_cg")
    assert f"sin(0 {bench.RX_LO_EMF} 54.2e9)" in deck("rx_cg")
    assert f"sin(0 {bench.RX_LO_EMF} 54.2e9)" in deck("rx_p1db")
    assert tran_stop(deck("rx_cg")) == pytest.approx(bench.RX_STOP)
    assert tran_stop(deck("rx_p1db")) == pytest.approx(bench.RX_STOP)
    assert tran_stop(deck("down_if")) >= bench.IF_WINDOW[1]


def post_words(bench_name):
    with open(ROOT / "signoff" / "bagnar.toml", "rb") as config:
        benches = {entry["name"]: entry for entry in tomllib.load(config)["bench"]}
    return shlex.split(benches[bench_name]["post"])


def post_option(bench_name, option):
    words = post_words(bench_name)
    return float(words[words.index(option) + 1])


def test_receiver_window_is_the_sign_off_window():
    for name in ("rx_cg", "rx_p1db"):
        assert (post_option(name, "--start"), post_option(name, "--stop")) == pytest.approx(bench.RX_WINDOW)
        assert post_option(name, "--earliest") == pytest.approx(bench.RX_EARLIEST)
        words = post_words(name)
        assert words[words.index("--bias") + 1:words.index("--bias") + 1 + len(bench.RX_BIAS)] == list(bench.RX_BIAS)
    assert post_option("rx_cg", "--prf-dbm") == pytest.approx(bench.available_dbm(bench.RX_EMF), abs=0.01)


def test_multitone_decks_use_the_bench_tones():
    for name, emf in (("down_if", bench.IF_TONE_EMF), ("rx_if", bench.RX_TONE_EMF)):
        found = tones(deck(name))
        assert [freq - 54.2e9 for freq, _ in found] == pytest.approx(list(bench.IF_TONES), abs=1e3)
        assert all(amplitude == emf for _, amplitude in found)


def test_p1db_deck_uses_the_bench_powers():
    amplitudes = [float(value) for value in re.findall(r"alter @vrf\[sin\] = \[ 0 ([\d.]+) 60e9 \]", deck("rx_p1db"))]
    powers = [bench.available_dbm(amplitude) for amplitude in amplitudes]
    assert powers == pytest.approx(list(bench.P1DB_DBM), abs=0.01)


# ------------------------------------------------------------------------------
# Benches the fit reads
# ------------------------------------------------------------------------------

SIGNAL_BLOCKS = {"lna", "downconv"}
PARTS = {"rx", "lna1_core", "lna2_core", "mixer", "ifbuf"}


def instances(text):
    """Subcircuit of every x line in a deck, outside its control block."""
    text = re.split(r"^\.control", text, flags=re.M | re.I)[0]
    cells = []
    for line in text.splitlines():
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            cells.append(words[-1].lower())
    return cells


def test_instances_of_known_decks():
    assert instances(deck("rx_cg")) == ["rx"]
    assert sorted(instances(deck("down_cg"))) == ["bias", "downconv", "lna"]
    assert instances("xa 1 2 lna\n.control\nxb 1 2 rx\n.endc\n") == ["lna"]


def single_block(text):
    cells = instances(text)
    blocks = [cell for cell in cells if cell in SIGNAL_BLOCKS]
    return len(blocks) == 1 and set(cells) <= SIGNAL_BLOCKS | {"bias"} and not set(cells) & PARTS


def test_single_block_check_refuses_two_blocks():
    assert not single_block(deck("down_cg"))
    assert not single_block(deck("rx_cg"))
    assert not single_block("xbias 1 2 bias\n")
    assert not single_block("xl 1 2 lna\nxm 1 2 mixer\n")


@pytest.mark.parametrize("name", bench.FIT_BENCHES)
def test_each_fit_bench_holds_one_signal_block(name):
    assert single_block(deck(name)), instances(deck(name))


class Stop(Exception):
    pass


class RecordingRunner:
    def __init__(self):
        self.asked = []

    def simulate_all(self, benches, model=False):
        self.asked.append((list(benches), model))
        raise Stop


def test_fit_reads_only_the_fit_benches():
    runner = RecordingRunner()
    with pytest.raises(Stop):
        bench.fitted(runner, after=["rx_cg"])
    (benches, model), = runner.asked
    assert not model
    assert sorted(benches) == sorted(["rx_cg", *bench.FIT_BENCHES])


# ------------------------------------------------------------------------------
# Model receiver against its own equations
# ------------------------------------------------------------------------------

KNOWN = {"lna_rin": 40.0, "lna_rout": 60.0, "lna_cout": 20e-15, "lna_lout": 0.3e-9, "lna_gain": 8.0,
         "lna_f1": 55e9, "lna_q1": 2.0, "lna_f2": 62e9, "lna_q2": 2.5, "lna_vsat": 1e3, "lna_sharp": 1.0,
         "lna_nf": 2.0, "mix_rrf": 45.0, "mix_crf": 15e-15, "mix_lrf": 0.0, "mix_rlo": 50.0, "mix_rif": 50.0,
         "mix_kc": 3.0, "mix_vsat": 1e3, "mix_sharp": 1.0, "buf_rin": 1e3, "buf_rout": 50.0, "buf_gain": 0.8,
         "buf_f0": 6.3e9, "buf_q": 2.0, "buf_vsat": 1e3, "buf_sharp": 1.0}


def lna_source(p, emf):
    """Norton source current times rout at F_RF, before the limiter."""
    port = emf * p["lna_rin"] / (fit.Z0 + p["lna_rin"])
    shape = abs(fit.lna_response(bench.F_RF, p["lna_f1"], p["lna_q1"], p["lna_f2"], p["lna_q2"]))
    return p["lna_gain"] * shape * port


def expected_cg_db(p, lo_emf=bench.RX_LO_EMF):
    output = fit.port_admittance(bench.F_RF, p["lna_rout"], p["lna_cout"], p["lna_lout"])
    mixer = fit.port_admittance(bench.F_RF, p["mix_rrf"], p["mix_crf"], p["mix_lrf"])
    rf = abs(lna_source(p, bench.RX_EMF) / p["lna_rout"] / (output + mixer))
    lo = lo_emf * p["mix_rlo"] / (fit.Z0 + p["mix_rlo"])
    base = p["mix_kc"] * rf * lo / 2 * p["buf_rin"] / (p["mix_rif"] + p["buf_rin"])
    out = p["buf_gain"] * abs(fit.low_pass(bench.F_IF, p["buf_f0"], p["buf_q"])) * base * 50 / (p["buf_rout"] + 50)
    return 10 * math.log10(out**2 / 100 / 1e-3) - bench.available_dbm(bench.RX_EMF)


def model_cg_db(tmp_path, params, name):
    header = tmp_path / "header.sp"
    header.write_text("* test corner\n.param vdd=2.5\n.temp 27\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* no transistor cells\n")
    runner = bench.Runner(tmp_path / "run", header, netlist)
    bench.write_params(runner.folder, params, name)
    return bench.rx_cg_db(runner.simulate("rx_cg", model=True, name=name, params=name), settled=False)


def test_model_receiver_follows_its_equations(tmp_path):
    assert model_cg_db(tmp_path, KNOWN, "known") == pytest.approx(expected_cg_db(KNOWN), abs=0.1)
    doubled = dict(KNOWN, mix_kc=2 * KNOWN["mix_kc"])
    assert model_cg_db(tmp_path, doubled, "doubled") == pytest.approx(expected_cg_db(KNOWN) + 6.02, abs=0.1)


def test_model_receiver_sees_its_port_reactance(tmp_path):
    # a coil across the mixer's port that resonates its capacitance away
    omega = 2 * math.pi * bench.F_RF
    tuned = dict(KNOWN, mix_lrf=1 / (omega**2 * KNOWN["mix_crf"]))
    assert expected_cg_db(tuned) - expected_cg_db(KNOWN) > 0.02
    assert model_cg_db(tmp_path, tuned, "tuned") == pytest.approx(expected_cg_db(tuned), abs=0.1)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def test_shunt_port_is_exact_at_its_frequency():
    for z0 in (37.1 + 2.8j, 42.8 - 9.9j, 50.0):
        port = fit.shunt_port(60e9, z0)
        assert fit.port_impedance(60e9, **port) == pytest.approx(z0)
        assert min(port["c"], port["l"]) == 0


def test_shunt_port_recovers_a_tank_from_its_band():
    freq = np.linspace(57e9, 62e9, 6)
    z_band = fit.port_impedance(freq, 40.0, 30e-15, 0.25e-9)
    port = fit.shunt_port(60e9, fit.port_impedance(60e9, 40.0, 30e-15, 0.25e-9), freq, z_band)
    assert port["r"] == pytest.approx(40.0)
    assert port["c"] == pytest.approx(30e-15, rel=1e-6)
    assert port["l"] == pytest.approx(0.25e-9, rel=1e-6)


def test_shunt_port_keeps_its_elements_positive():
    # a susceptance falling with frequency has no positive tank; c is held
    freq = np.linspace(57e9, 62e9, 6)
    z_band = 1 / (0.025 + 1j * (0.01 - 0.001 * (freq - 60e9) / 1e9))
    port = fit.shunt_port(60e9, 1 / (0.025 + 0.01j), freq, z_band)
    assert port["c"] >= 0 and port["l"] >= 0
    assert fit.port_impedance(60e9, **port) == pytest.approx(1 / (0.025 + 0.01j))


def test_shunt_port_refuses_bad_input():
    with pytest.raises(MeasureError):
        fit.shunt_port(60e9, -5.0 + 10.0j)
    with pytest.raises(MeasureError):
        fit.shunt_port(60e9, 40.0, [59e9, 60e9, 61e9], [40.0, 40.0])


def cascade_db(p, lo_emf=bench.RX_LO_EMF):
    """LNA transducer gain into Z0 plus the downconverter's gain from Z0."""
    lna = 2 * abs(lna_source(p, 1.0) * fit.tank_divider(bench.F_RF, p["lna_rout"], p["lna_cout"], p["lna_lout"]))
    port = abs(1 / (1 + fit.Z0 * fit.port_admittance(bench.F_RF, p["mix_rrf"], p["mix_crf"], p["mix_lrf"])))
    lo = lo_emf * p["mix_rlo"] / (fit.Z0 + p["mix_rlo"])
    out = (p["mix_kc"] * port * lo / 2 * p["buf_rin"] / (p["mix_rif"] + p["buf_rin"])
           * p["buf_gain"] * abs(fit.low_pass(bench.F_IF, p["buf_f0"], p["buf_q"])) * 50 / (p["buf_rout"] + 50))
    return 20 * math.log10(lna) + 20 * math.log10(2 * out)


def test_ports_at_z0_give_the_cascade():
    matched = bench.ports_at_z0(KNOWN)
    assert (matched["lna_rout"], matched["lna_cout"], matched["lna_lout"]) == (fit.Z0, 0, 0)
    assert (matched["mix_rrf"], matched["mix_crf"], matched["mix_lrf"]) == (fit.Z0, 0, 0)
    assert cascade_db(matched) == pytest.approx(cascade_db(KNOWN))
    assert expected_cg_db(matched) == pytest.approx(cascade_db(KNOWN))

    # the fitted ports differ from the cascade by the mismatch of the two
    zout = fit.port_impedance(bench.F_RF, KNOWN["lna_rout"], KNOWN["lna_cout"], KNOWN["lna_lout"])
    zin = fit.port_impedance(bench.F_RF, KNOWN["mix_rrf"], KNOWN["mix_crf"], KNOWN["mix_lrf"])
    mismatch = abs((zout + fit.Z0) * (zin + fit.Z0) / (2 * fit.Z0 * (zout + zin)))
    assert expected_cg_db(KNOWN) - cascade_db(KNOWN) == pytest.approx(20 * math.log10(mismatch))


# ------------------------------------------------------------------------------
# Fit against measurements made from known parameters
# ------------------------------------------------------------------------------

def synthetic_blocks(p, zin=42.0 - 10.0j, lo_emf=bench.LO_EMF):
    """Block measurements that the model with parameters p would give."""
    freq = np.linspace(48e9, 72e9, 25)
    shape = fit.lna_response(freq, p["lna_f1"], p["lna_q1"], p["lna_f2"], p["lna_q2"])
    tank = fit.tank_divider(freq, p["lna_rout"], p["lna_cout"], p["lna_lout"])
    port_freq = np.linspace(57e9, 62e9, 6)
    small = {"freq": freq, "s21_db": 20 * np.log10(np.abs(shape * tank)) + 7.0,
             "z11": complex(p["lna_rin"], 5.0), "s21": 1.0,
             "z22": fit.port_impedance(bench.F_RF, p["lna_rout"], p["lna_cout"], p["lna_lout"]),
             "port_freq": port_freq, "z22_band": fit.port_impedance(port_freq, p["lna_rout"], p["lna_cout"], p["lna_lout"])}

    swing = lna_source(p, np.array(bench.LNA_EMF))
    divider = abs(fit.tank_divider(bench.F_RF, p["lna_rout"], p["lna_cout"], p["lna_lout"]))
    lna_out = swing * fit.describing_gain(swing, p["lna_vsat"], p["lna_sharp"]) * divider

    lo = lo_emf * p["mix_rlo"] / (fit.Z0 + p["mix_rlo"])
    divider = p["buf_rin"] / (p["mix_rif"] + p["buf_rin"])
    at_if = abs(fit.low_pass(bench.F_IF, p["buf_f0"], p["buf_q"]))
    levels = []
    for emf in bench.DOWN_EMF:
        rf = abs(-1j * emf * zin / (zin + fit.Z0))
        base = p["mix_kc"] * rf * fit.describing_gain(rf, p["mix_vsat"], p["mix_sharp"])[0] * lo / 2 * divider * at_if
        if_out = p["buf_gain"] * base * fit.describing_gain(base, p["buf_vsat"], p["buf_sharp"])[0] * 50 / (p["buf_rout"] + 50)
        levels.append({"emf": emf, "out": if_out, "base": base, "rf": rf,
                       "zin": fit.source_impedance(-1j * emf, -1j * emf * zin / (zin + fit.Z0))})
    if_db = 20 * np.log10(np.abs(fit.low_pass(np.array(bench.IF_TONES), p["buf_f0"], p["buf_q"]))) - 3.0
    return {"small": small, "nf_db": 3.0, "lna_out": lna_out, "levels": levels, "if_db": if_db}


def test_fit_recovers_known_parameters():
    known = dict(KNOWN, lna_vsat=0.3, lna_sharp=1.5, mix_vsat=0.25, mix_sharp=1.2, buf_vsat=0.2, buf_sharp=2.0)
    found = bench.parameters(**synthetic_blocks(known))
    for name in ("lna_gain", "lna_vsat", "mix_kc", "mix_vsat", "buf_gain", "buf_vsat", "buf_f0", "buf_q",
                 "lna_f1", "lna_f2"):
        assert found[name] == pytest.approx(known[name], rel=0.03), name
    for name in ("lna_rin", "lna_rout", "lna_cout", "lna_lout"):
        assert found[name] == pytest.approx(known[name], rel=1e-6), name
    zin = fit.port_impedance(bench.F_RF, found["mix_rrf"], found["mix_crf"], found["mix_lrf"])
    assert zin == pytest.approx(42.0 - 10.0j)
    assert found["lna_nf"] == pytest.approx(10 ** 0.3)


def test_fit_follows_an_inductive_mixer_port():
    known = dict(KNOWN, lna_vsat=0.3, mix_vsat=0.25, buf_vsat=0.2)
    found = bench.parameters(**synthetic_blocks(known, zin=30.0 + 15.0j))
    assert found["mix_crf"] == 0 and found["mix_lrf"] > 0
    assert fit.port_impedance(bench.F_RF, found["mix_rrf"], 0, found["mix_lrf"]) == pytest.approx(30.0 + 15.0j)


def test_fit_refuses_a_negative_port():
    blocks = synthetic_blocks(dict(KNOWN, lna_vsat=0.3, mix_vsat=0.25, buf_vsat=0.2))
    blocks["levels"][0]["zin"] = complex(-5.0, 10.0)
    with pytest.raises(MeasureError):
        bench.parameters(**blocks)


def test_calibration_scales_the_gains_by_the_block_ratios():
    found = bench.calibrated(KNOWN, {"lna_out": 0.2, "out": 0.03}, {"lna_out": 0.1, "out": 0.06})
    assert found["lna_gain"] == pytest.approx(2 * KNOWN["lna_gain"])
    assert found["lna_vsat"] == pytest.approx(2 * KNOWN["lna_vsat"])
    assert found["mix_kc"] == pytest.approx(0.5 * KNOWN["mix_kc"])
    assert found["buf_gain"] == KNOWN["buf_gain"]


def test_calibration_refuses_a_silent_model():
    with pytest.raises(MeasureError):
        bench.calibrated(KNOWN, {"lna_out": 0.2, "out": 0.03}, {"lna_out": 0.0, "out": 0.06})


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_p1db_corners_are_the_rows():
    with open(ROOT / "signoff" / "bagnar.toml", "rb") as config:
        rows = [row for row in tomllib.load(config)["spec"] if row["figure"] == "model.p1db_err_db"]
    assert len(rows) == 1
    assert tuple(rows[0]["corners"]) == bench.P1DB_CORNERS


def test_command_needs_its_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(MeasureError, match="corner"):
        bench.main(["--dir", str(tmp_path), "--header", "h.sp", "--netlist", "n.sp"])


def test_model_records_extend_the_p1db_sweep():
    text = records.extended_sweep(deck("rx_p1db"))
    amplitudes = [float(value) for value in re.findall(r"alter @vrf\[sin\] = \[ 0 ([\d.]+) 60e9 \]", text)]
    powers = [bench.available_dbm(amplitude) for amplitude in amplitudes]
    assert powers == pytest.approx(list(bench.P1DB_DBM) + list(records.P1DB_EXTRA), abs=0.01)
    assert text.count("wrdata if_p") == len(powers)
    with pytest.raises(MeasureError):
        records.extended_sweep(deck("rx_cg"))
