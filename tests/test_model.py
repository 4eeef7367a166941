# ==============================================================================
# test_model.py: model fit, figures and block measurements
# ==============================================================================
import math
import re
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, wrdata
from model import bench, fit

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


def test_rx_cg_of_known_tone(tmp_path):
    # 20 mV EMF is -30 dBm; 31.6 mV peak across 50 ohm is -20 dBm
    tone_file(tmp_path / "if_60.txt", "v(if_out)", [(bench.F_IF, 0.0316228)], 8.1e-9)
    assert bench.rx_cg_db(tmp_path) == pytest.approx(10.0, abs=0.01)


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.rx_cg_db(tmp_path)
    with pytest.raises(MeasureError):
        bench.lna_tones(tmp_path)


def test_garbled_block_result_fails(tmp_path):
    (tmp_path / "if_60.txt").write_text("time v(if_out)\n0 0.1\n1e-12 garbage\n")
    with pytest.raises(MeasureError):
        bench.rx_cg_db(tmp_path)


def test_short_transient_fails(tmp_path):
    tone_file(tmp_path / "if_60.txt", "v(if_out)", [(bench.F_IF, 0.01)], 5e-9)
    with pytest.raises(MeasureError):
        bench.rx_cg_db(tmp_path)


# ------------------------------------------------------------------------------
# Decks against the bench's stimuli
# ------------------------------------------------------------------------------

def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def foreach(text):
    return tuple(float(value) for value in re.search(r"^foreach emf (.+)$", text, re.M).group(1).split())


def tones(text):
    return [(float(freq) * 1e9, float(emf)) for emf, freq in re.findall(r"^vrf\d+ .*sin\(0 ([\d.]+) ([\d.]+)e9", text, re.M)]


def test_decks_use_the_bench_levels():
    assert foreach(deck("lna_tone")) == bench.LNA_EMF
    assert foreach(deck("down_levels")) == bench.DOWN_EMF
    assert f"sin(0 {bench.LO_EMF} 54.2e9)" in deck("down_levels")
    assert f"sin(0 {bench.RX_EMF} 60e9)" in deck("rx_cg")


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
# Model receiver against its own equations
# ------------------------------------------------------------------------------

KNOWN = {"lna_rin": 40.0, "lna_rout": 60.0, "lna_gain": 8.0, "lna_f1": 55e9, "lna_q1": 2.0,
         "lna_f2": 62e9, "lna_q2": 2.5, "lna_vsat": 1e3, "lna_sharp": 1.0, "lna_nf": 2.0,
         "mix_rrf": 45.0, "mix_rlo": 50.0, "mix_rif": 50.0, "mix_kc": 3.0, "mix_vsat": 1e3, "mix_sharp": 1.0,
         "buf_rin": 1e3, "buf_rout": 50.0, "buf_gain": 0.8, "buf_f0": 6.3e9, "buf_q": 2.0,
         "buf_vsat": 1e3, "buf_sharp": 1.0}


def expected_cg_db(p, lo_emf=0.6325):
    port = bench.RX_EMF * p["lna_rin"] / (fit.Z0 + p["lna_rin"])
    shape = abs(fit.lna_response(bench.F_RF, p["lna_f1"], p["lna_q1"], p["lna_f2"], p["lna_q2"]))
    rf = p["lna_gain"] * shape * port * p["mix_rrf"] / (p["lna_rout"] + p["mix_rrf"])
    lo = lo_emf * p["mix_rlo"] / (fit.Z0 + p["mix_rlo"])
    base = p["mix_kc"] * rf * lo / 2 * p["buf_rin"] / (p["mix_rif"] + p["buf_rin"])
    out = p["buf_gain"] * abs(fit.low_pass(bench.F_IF, p["buf_f0"], p["buf_q"])) * base * 50 / (p["buf_rout"] + 50)
    return 10 * math.log10(out**2 / 100 / 1e-3) - bench.available_dbm(bench.RX_EMF)


def test_model_receiver_follows_its_equations(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* test corner\n.param vdd=2.5\n.temp 27\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* no transistor cells\n")
    runner = bench.Runner(tmp_path / "run", header, netlist)
    bench.write_params(runner.folder, KNOWN)
    measured = bench.rx_cg_db(runner.simulate("rx_cg", model=True))
    assert measured == pytest.approx(expected_cg_db(KNOWN), abs=0.1)

    doubled = dict(KNOWN, mix_kc=2 * KNOWN["mix_kc"])
    bench.write_params(runner.folder, doubled)
    measured = bench.rx_cg_db(runner.simulate("rx_cg", model=True))
    assert measured == pytest.approx(expected_cg_db(KNOWN) + 6.02, abs=0.1)


# ------------------------------------------------------------------------------
# Fit against measurements made from known parameters
# ------------------------------------------------------------------------------

def synthetic_blocks(p, zin=42.0 - 10.0j, lo_emf=bench.LO_EMF):
    """Block measurements that the model with parameters p would give."""
    freq = np.linspace(48e9, 72e9, 25)
    shape = fit.lna_response(freq, p["lna_f1"], p["lna_q1"], p["lna_f2"], p["lna_q2"])
    small = {"freq": freq, "s21_db": 20 * np.log10(np.abs(shape)) + 7.0,
             "z11": complex(p["lna_rin"], 5.0), "z22": complex(p["lna_rout"], -3.0), "s21": 1.0}

    at_rf = abs(fit.lna_response(bench.F_RF, p["lna_f1"], p["lna_q1"], p["lna_f2"], p["lna_q2"]))
    port = np.array(bench.LNA_EMF) * p["lna_rin"] / (fit.Z0 + p["lna_rin"])
    swing = p["lna_gain"] * at_rf * port
    out = swing * fit.describing_gain(swing, p["lna_vsat"], p["lna_sharp"]) * p["mix_rrf"] / (p["lna_rout"] + p["mix_rrf"])
    lna_gains = 2 * out / np.array(bench.LNA_EMF)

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
    return small, 3.0, lna_gains, levels, if_db


def test_fit_recovers_known_parameters():
    known = dict(KNOWN, lna_vsat=0.3, lna_sharp=1.5, mix_rrf=42.0, mix_vsat=0.25, mix_sharp=1.2,
                 buf_vsat=0.2, buf_sharp=2.0)
    found = bench.parameters(*synthetic_blocks(known))
    for name in ("lna_gain", "lna_vsat", "mix_kc", "mix_vsat", "buf_gain", "buf_vsat", "buf_f0", "buf_q",
                 "lna_f1", "lna_f2"):
        assert found[name] == pytest.approx(known[name], rel=0.03), name
    assert found["lna_rin"] == pytest.approx(known["lna_rin"])
    assert found["mix_rrf"] == pytest.approx(42.0)
    assert found["lna_nf"] == pytest.approx(10 ** 0.3)


def test_fit_refuses_a_negative_port():
    blocks = list(synthetic_blocks(dict(KNOWN, lna_vsat=0.3, mix_vsat=0.25, buf_vsat=0.2)))
    blocks[3][0]["zin"] = complex(-5.0, 10.0)
    with pytest.raises(MeasureError):
        bench.parameters(*blocks)
