# ==============================================================================
# bench.py: fit the behavioural model and compare it with the transistors
# ==============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import MeasureError, wrdata
from meas.command import Parser, emit, run
from meas.nf import noise_figure_db
from meas.p1db import compression_point
from meas.settle import file_settled_gain
from meas.tone import file_gain_db, phasor, power_gain_db, transient
from model import fit

ROOT   = Path(__file__).resolve().parents[1]
LEVELS = ("passives.sp", "lna.sp", "downconv.sp", "rx.sp")
OSDI   = ("lna", "mixer", "ifbuf")
JOBS   = 2

# ------------------------------------------------------------------------------
# Stimuli and windows
# ------------------------------------------------------------------------------
# These must equal the decks' own sources, windows and lengths, and the
# receiver benches' post commands (tests/test_model.py).

F_RF        = 60e9
F_LO        = 54.2e9
F_IF        = F_RF - F_LO
WINDOW      = (3e-9, 8e-9)
IF_WINDOW   = (3e-9, 13e-9)
IF_TONES    = tuple(round(4.7e9 + 0.2e9 * index, -6) for index in range(12))
IF_TONE_EMF = 0.02
RX_TONE_EMF = 0.002
RX_EMF      = 0.02
RX_LO_EMF   = 0.6325
P1DB_DBM    = (-40, -30, -26, -23, -20)
LOAD        = 50.0
LO_EMF      = 0.63246

# The receiver benches read the IF from 13 to 18 ns and check it against the
# window at 3 ns, with the supply current as the bias vector, as their post
# commands do. The block benches hold no slow loop once the core has started,
# so they are read in WINDOW.
RX_WINDOW   = (13e-9, 18e-9)
RX_EARLIEST = 3e-9
RX_STOP     = 18e-9
RX_BIAS     = ("i(vdd)",)

# Each LNA level is read from 5 to 6 ns of its own run, where the bias has
# settled.
LNA_EMF     = (0.011247, 0.050237, 0.10024)
LNA_WINDOW  = (5e-9, 6e-9)
DOWN_EMF    = (0.063246, 0.2, 0.39905)

LNA_BAND    = (48e9, 72e9)
PORT_BAND   = (57e9, 62e9)

# Ports the fit leaves fixed. The mixer's IF source and the buffer's input
# enter the gain only as a divider, which the fitted gains absorb, and the
# buffer's output drives the same 50 ohm load in every deck.
FIXED_PORTS = {"mix_rlo": 50.0, "mix_rif": 50.0, "buf_rin": 1e3, "buf_rout": 50.0}

# Corners where the model's input P1dB is compared with rx_p1db, as the
# model_p1db row in signoff/bagnar.toml names them
P1DB_CORNERS = ("tt",)

# Benches the fit reads, each holding one signal block with its bias, the
# longest first so that the two at a time finish together
FIT_BENCHES = ("down_levels", "lna_tone", "down_if", "lna_sp", "lna_noise")


def available_dbm(emf):
    return 10 * math.log10(emf**2 / (8 * fit.Z0) / 1e-3)


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

class Runner:
    """Writes decks into one folder and runs ngspice there."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self._spiceinit()
        self._levels()

    def _spiceinit(self):
        kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        text = kit.read_text()
        for name in OSDI:
            compiled = ROOT / "build" / "model" / f"{name}.osdi"
            if not compiled.is_file():
                raise MeasureError(f"{compiled} is missing (make model)")
            text += f"osdi '{compiled}'\n"
        (self.folder / ".spiceinit").write_text(text)

    def _levels(self):
        # The leaf cells come from the netlist, so the levels' own includes go.
        parts = [f".include {self.header}", f".include {self.netlist}"]
        for name in LEVELS:
            lines = (ROOT / "cells" / name).read_text().splitlines()
            parts += [line for line in lines if not line.lower().startswith(".include")]
        (self.folder / "levels.sp").write_text("\n".join(parts) + "\n")

    def _model_levels(self, params):
        path = self.folder / f"model_levels_{params}.sp"
        model = [f".include {self.header}", f".include {params}.sp", f".include {ROOT / 'model' / 'rx.sp'}"]
        path.write_text("\n".join(model) + "\n")
        return path

    def deck(self, bench, name, levels, change=None):
        """A project bench deck with its include pointed at levels."""
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        if change:
            text = change(text)
        text, count = re.subn(r"^\.include \.\./cells/rx\.sp$", f".include {levels}", text, flags=re.M)
        if count != 1:
            raise MeasureError(f"benches/{bench}.sp: {count} includes of the receiver, expected one")
        path = self.folder / name
        path.mkdir(exist_ok=True)
        (path / "deck.sp").write_text(text)
        shutil.copy(self.folder / ".spiceinit", path / ".spiceinit")
        return path

    def simulate(self, bench, model=False, change=None, name=None, params="params"):
        """One bench on the transistors, or on the model with params.sp."""
        name = name or (f"model_{bench}" if model else bench)
        levels = self._model_levels(params) if model else self.folder / "levels.sp"
        path = self.deck(bench, name, levels, change)
        env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(path))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=path, env=env, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (path / "run.log").write_text(log)
        failed = [line for line in log.splitlines()
                  if re.search(r"^error|\berror:|timestep too small|simulation\(s\) aborted", line, re.I)]
        if done.returncode != 0 or failed:
            reason = failed[0] if failed else f"exit code {done.returncode}"
            raise MeasureError(f"{name}: ngspice failed ({reason}), see {path / 'run.log'}")
        return path

    def simulate_all(self, benches, model=False):
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            paths = list(pool.map(lambda bench: self.simulate(bench, model), benches))
        return dict(zip(benches, paths))

    def simulate_runs(self, runs):
        """Runs given as keyword dictionaries for simulate, two at a time."""
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            return list(pool.map(lambda run: self.simulate(**run), runs))


# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------

def tone(table, column, freq, window=WINDOW):
    try:
        return phasor(table.scale, table.real(column), freq, *window)
    except MeasureError as error:
        raise MeasureError(f"{table.path}: {error}") from None


def lna_small_signal(path):
    table = wrdata.read(path / "lna_sp.txt")
    table.check_scale("frequency")
    freq = table.scale
    s11, s21, s22 = (table.complex(name) for name in ("S_1_1", "S_2_1", "S_2_2"))
    at = int(np.argmin(np.abs(freq - F_RF)))
    if abs(freq[at] - F_RF) > 1e6:
        raise MeasureError(f"{path}: no point at {F_RF:g} Hz")
    band = (freq >= LNA_BAND[0]) & (freq <= LNA_BAND[1])
    port = (freq >= PORT_BAND[0]) & (freq <= PORT_BAND[1])
    return {"freq": freq[band], "s21_db": 20 * np.log10(np.abs(s21[band])),
            "z11": fit.impedance(s11[at]), "z22": fit.impedance(s22[at]), "s21": abs(s21[at]),
            "port_freq": freq[port], "z22_band": fit.impedance(s22[port])}


def lna_noise(path):
    table = wrdata.read(path / "lna_noise.txt")
    table.check_scale("frequency")
    return noise_figure_db(table.scale, table.real("inoise_spectrum"), F_RF, fit.Z0)


def lna_tones(path):
    """LNA output amplitude across its 50 ohm load at each level."""
    return np.array([abs(tone(transient(path / f"lna_tone_{index}.txt"), "v(rf_out)", F_RF, LNA_WINDOW))
                     for index in range(1, len(LNA_EMF) + 1)])


def down_levels(path):
    rows = []
    for index, emf in enumerate(DOWN_EMF, start=1):
        table = transient(path / f"down_level_{index}.txt")
        port = tone(table, "v(rf)", F_RF)
        source = tone(table, "v(rf_src)", F_RF)
        if abs(abs(source) / emf - 1) > 0.01:
            raise MeasureError(f"{table.path}: RF source reads {abs(source):.4g} V, expected {emf:g} V")
        rows.append({"emf": emf,
                     "out": abs(tone(table, "v(if_out)", F_IF)),
                     "base": abs(tone(table, "v(xdown.buf_in)", F_IF)),
                     "rf": abs(port),
                     "zin": fit.source_impedance(source, port)})
    return rows


def if_response_db(file, emf):
    table = transient(file)
    return np.array([power_gain_db(abs(tone(table, "v(if_out)", freq, IF_WINDOW)), LOAD, available_dbm(emf))
                     for freq in IF_TONES])


def receiver_gain_db(file, input_dbm, settled):
    """IF gain of one receiver run, checked for settling on the transistors."""
    if settled:
        return file_settled_gain(file, "v(if_out)", RX_BIAS, F_IF, *RX_WINDOW, RX_EARLIEST, LOAD, input_dbm)[0]
    return file_gain_db(file, "v(if_out)", F_IF, *RX_WINDOW, LOAD, input_dbm)


def rx_cg_db(path, settled=True):
    return receiver_gain_db(path / "if_60.txt", available_dbm(RX_EMF), settled)


def rx_p1db(path, settled=True):
    powers = list(P1DB_DBM)
    gains = [receiver_gain_db(path / f"if_p{index}.txt", power, settled)
             for index, power in enumerate(powers, start=1)]
    return compression_point(powers, gains), gains


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def parameters(small, nf_db, lna_out, levels, if_db):
    """Module parameters from the block measurements, in the modules' units."""
    params = dict(FIXED_PORTS)

    # LNA ports, band and noise
    # The output is rout with cout and lout across it, exact at F_RF, and the
    # band's resonators are fitted to S21 less that tank's own shape.
    rin = small["z11"].real
    if rin <= 0:
        raise MeasureError(f"LNA input resistance not positive ({rin:.1f} ohm)")
    output = fit.shunt_port(F_RF, small["z22"], small["port_freq"], small["z22_band"])
    tank = np.abs(fit.tank_divider(small["freq"], **output))
    band, _ = fit.fit_lna_band(small["freq"], small["s21_db"] - 20 * np.log10(tank))
    shape = abs(fit.lna_response(F_RF, **band))

    # LNA gain and limit from its one-tone levels into 50 ohm
    # The limiter acts on the Norton current times rout, so each level's
    # output is referred there through the tank and the load.
    divider = abs(fit.tank_divider(F_RF, **output))
    port_per_emf = rin / (fit.Z0 + rin)
    lna_out = np.asarray(lna_out, dtype=float)
    swing = np.array(LNA_EMF) * lna_out[0] / LNA_EMF[0] / divider
    gains = lna_out / np.array(LNA_EMF)
    limit, _ = fit.fit_compression(swing, 20 * np.log10(gains / gains[0]))
    small_gain = fit.describing_gain(swing[0], limit["vsat"], limit["sharpness"])[0]
    gain = lna_out[0] / divider / (LNA_EMF[0] * port_per_emf * shape * small_gain)
    params.update(lna_rin=rin, lna_rout=output["r"], lna_cout=output["c"], lna_lout=output["l"], lna_gain=gain,
                  lna_f1=band["f1"], lna_q1=band["q1"], lna_f2=band["f2"], lna_q2=band["q2"],
                  lna_vsat=limit["vsat"], lna_sharp=limit["sharpness"], lna_nf=10 ** (nf_db / 10))

    # mixer RF port, its pumped input impedance at the least level
    zin = levels[0]["zin"]
    if zin.real <= 0:
        raise MeasureError(f"mixer RF input resistance not positive ({zin.real:.1f} ohm)")
    port = fit.shunt_port(F_RF, zin)

    # mixer limit on the RF swing the transistors saw
    rf = np.array([row["rf"] for row in levels])
    base = np.array([row["base"] for row in levels])
    mixer_limit, _ = fit.fit_compression(rf, 20 * np.log10(base / rf / (base[0] / rf[0])))

    # IF response, a resonant low-pass on the shape of the IF sweep
    response, _ = fit.fit_if_response(np.array(IF_TONES), if_db)
    at_if = abs(fit.low_pass(F_IF, **response))

    # Buffer limit on its base swing, then the gains that give the least
    # level. kc is per volt at the mixer's port, and the model's filtered
    # buffer input equals the transistors' base node, so the mixer and
    # buffer gains are each fixed.
    outs = np.array([row["out"] for row in levels])
    buffer_limit, _ = fit.fit_compression(base, 20 * np.log10(outs / base / (outs[0] / base[0])))
    model_lo = LO_EMF * params["mix_rlo"] / (fit.Z0 + params["mix_rlo"])
    if_divider = params["buf_rin"] / (params["mix_rif"] + params["buf_rin"])
    mixer_gain = fit.describing_gain(rf[0], mixer_limit["vsat"], mixer_limit["sharpness"])[0]
    kc = base[0] / (at_if * if_divider * rf[0] * mixer_gain * model_lo / 2)
    buffer_gain = fit.describing_gain(base[0], buffer_limit["vsat"], buffer_limit["sharpness"])[0]
    load = LOAD / (params["buf_rout"] + LOAD)
    params.update(mix_rrf=port["r"], mix_crf=port["c"], mix_lrf=port["l"], mix_kc=kc,
                  mix_vsat=mixer_limit["vsat"], mix_sharp=mixer_limit["sharpness"],
                  buf_gain=outs[0] / (base[0] * buffer_gain * load), buf_f0=response["f0"], buf_q=response["q"],
                  buf_vsat=buffer_limit["vsat"], buf_sharp=buffer_limit["sharpness"])
    return params


def ports_at_z0(params):
    """The same blocks with the LNA's output and the mixer's input at Z0.

    Each block keeps its gain from and into Z0 at F_RF, so this model's
    receiver is the cascade of the block gains and differs from the fitted
    model's only by how the two ports meet.
    """
    changed = dict(params)
    lna = fit.tank_divider(F_RF, params["lna_rout"], params["lna_cout"], params["lna_lout"])
    matched = fit.tank_divider(F_RF, fit.Z0, 0.0, 0.0)
    scale = abs(lna / matched)
    changed.update(lna_rout=fit.Z0, lna_cout=0.0, lna_lout=0.0, lna_gain=params["lna_gain"] * scale,
                   lna_vsat=params["lna_vsat"] * scale)
    zin = fit.port_impedance(F_RF, params["mix_rrf"], params["mix_crf"], params["mix_lrf"])
    scale = abs(zin / (zin + fit.Z0)) / 0.5
    changed.update(mix_rrf=fit.Z0, mix_crf=0.0, mix_lrf=0.0, mix_kc=params["mix_kc"] * scale,
                   mix_vsat=params["mix_vsat"] / scale)
    return changed


def calibrated(params, measured, modelled):
    """Gains scaled so that the model's own block runs give the measured levels.

    measured and modelled hold the least level's LNA output and IF output.
    The LNA's limiter scales with its gain, so its compression against input
    level stays as fitted. The mixer's limiter acts on its port voltage, so kc
    alone takes the IF output's ratio.
    """
    names = ("lna_out", "out")
    if not all(modelled[name] > 0 and measured[name] > 0 for name in names):
        raise MeasureError(f"model block runs give no usable levels ({modelled})")
    ratios = {name: measured[name] / modelled[name] for name in names}
    changed = dict(params)
    changed.update(lna_gain=params["lna_gain"] * ratios["lna_out"], lna_vsat=params["lna_vsat"] * ratios["lna_out"],
                   mix_kc=params["mix_kc"] * ratios["out"])
    return changed


def least_levels(lna_out, levels):
    return {"lna_out": lna_out[0], "out": levels[0]["out"]}


def write_params(folder, params, name="params"):
    lines = [f".param {key:<10s} = {value:.8g}" for key, value in sorted(params.items())]
    (Path(folder) / f"{name}.sp").write_text("\n".join(lines) + "\n")


def fitted(runner, before=(), after=()):
    """Fit and write params.sp; before and after join the same pool."""
    paths = runner.simulate_all([*before, *FIT_BENCHES, *after])
    blocks = {"small": lna_small_signal(paths["lna_sp"]), "nf_db": lna_noise(paths["lna_noise"]),
              "lna_out": lna_tones(paths["lna_tone"]), "levels": down_levels(paths["down_levels"]),
              "if_db": if_response_db(paths["down_if"] / "down_if.txt", IF_TONE_EMF)}
    params = parameters(**blocks)

    # The model's own transients lose about 0.1 dB at 60 GHz to the time step,
    # as the transistors' do, so its gains are set from its own block runs.
    write_params(runner.folder, params, "params_first")
    lna_run, down_run = runner.simulate_runs([
        {"bench": "lna_tone", "model": True, "params": "params_first"},
        {"bench": "down_levels", "model": True, "params": "params_first"}])
    params = calibrated(params, least_levels(blocks["lna_out"], blocks["levels"]),
                        least_levels(lna_tones(lna_run), down_levels(down_run)))
    write_params(runner.folder, params)
    return paths, blocks, params


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def down_gain_db(levels):
    """Downconverter conversion gain from 50 ohm at the least level."""
    return power_gain_db(levels[0]["out"], LOAD, available_dbm(DOWN_EMF[0]))


def conversion_gain(runner, corner):
    """Figures of the model bench; at the P1dB corners the P1dB comparison too.

    The input P1dB comparison runs inside this bench at its corners, so the
    fit made for the conversion gain serves both.
    """
    p1db = corner in P1DB_CORNERS
    paths, blocks, params = fitted(runner, before=["rx_p1db"] if p1db else [], after=["rx_cg"])
    transistors = rx_cg_db(paths["rx_cg"])

    # the fitted model, and the same blocks with both ports at Z0
    write_params(runner.folder, ports_at_z0(params), "params_z0")
    runs = [{"bench": "rx_cg", "model": True}, {"bench": "rx_if", "model": True},
            {"bench": "rx_cg", "model": True, "name": "model_rx_cg_z0", "params": "params_z0"}]
    model_cg, model_if, matched_cg, *model_p1db = runner.simulate_runs(
        runs + ([{"bench": "rx_p1db", "model": True}] if p1db else []))
    model = rx_cg_db(model_cg, settled=False)

    # cascades of the transistors' own block gains
    down = down_gain_db(blocks["levels"])
    lna_tone_db = 20 * math.log10(2 * blocks["lna_out"][0] / LNA_EMF[0])
    figures = [("cg_err_db", fit.error_db(model, transistors)),
               ("cg_db", model),
               ("transistor_cg_db", transistors),
               ("if_ripple_db", fit.ripple_db(if_response_db(model_if / "rx_if.txt", RX_TONE_EMF))),
               ("cg_z0_db", rx_cg_db(matched_cg, settled=False)),
               ("cascade_s21_db", 20 * math.log10(blocks["small"]["s21"]) + down),
               ("cascade_tone_db", lna_tone_db + down),
               ("lna_s21_db", 20 * math.log10(blocks["small"]["s21"])),
               ("lna_tone_db", lna_tone_db),
               ("down_cg_db", down)]
    if p1db:
        model_ip1db, _ = rx_p1db(model_p1db[0], settled=False)
        transistor_ip1db, _ = rx_p1db(paths["rx_p1db"])
        figures += [("p1db_err_db", fit.error_db(model_ip1db, transistor_ip1db)),
                    ("ip1db_dbm", model_ip1db),
                    ("transistor_ip1db_dbm", transistor_ip1db)]
    return figures


def main(argv=None):
    parser = Parser(prog="model.bench", description="Fit the model at one corner and compare it with the transistors.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist", "corner"):
        if not getattr(args, name):
            raise MeasureError(f"no --{name} given and no SIGNOFF_{name.upper()} set")
    emit(conversion_gain(Runner(args.dir, args.header, args.netlist), args.corner))


if __name__ == "__main__":
    sys.exit(run("model.bench", main))
