#!/usr/bin/env python3
# ==============================================================================
# model_interface.py: LNA-to-mixer interface, model against transistors
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasureError, wrdata              # noqa: E402
from meas.command import run                       # noqa: E402
from model import bench, fit                       # noqa: E402

# The receiver split into its blocks with a 0 V source between LNA and mixer,
# which is the rx subcircuit as cells/rx.sp places it.
PROBED = """xbias vdd 0 vbl1 vbl2 vbu vbuf iref_mix bias
xlna  vdd 0 rf_in lna_out vbl1 vbl2 vbu lna
vport lna_out mix_in dc 0
xdown vdd 0 mix_in lo_in if_out iref_mix vbuf downconv"""
NODES = "v(if_out) v(lna_out) i(vport) v(xdown.buf_in)"


def probed(text):
    receiver = "xrx   vdd 0 rf_in lo_in if_out rx"
    if text.count(receiver) != 1 or text.count("save v(if_out)") != 1:
        raise MeasureError("rx_cg no longer has the receiver line or the save line this probe replaces")
    text = text.replace(receiver, PROBED).replace("save v(if_out)", f"save {NODES}")
    return text.replace("wrdata if_60.txt v(if_out)", f"wrdata if_60.txt {NODES}")


def injected(lo_emf):
    """lna_tone at the receiver's RF level, with lo_emf behind its 50 ohm load."""
    def change(text):
        loop = "foreach emf " + " ".join(f"{emf:g}" for emf in bench.LNA_EMF)
        stop = f"tran 0.5p {bench.LNA_WINDOW[1] * 1e9:g}n 0 0.5p"
        if text.count("rload rf_out 0 50") != 1 or text.count(loop) != 1 or text.count(stop) != 1:
            raise MeasureError("lna_tone no longer has the load, levels or length this probe replaces")
        text = text.replace("rload rf_out 0 50", f"rload rf_out lo_src 50\nvlo   lo_src 0 dc 0 sin(0 0 {bench.F_LO:g})")
        text = text.replace(loop, f"foreach lo 0 {lo_emf:.6g}")
        text = text.replace("alter @vrf[sin] = [ 0 $emf 60e9 ]",
                            f"alter @vrf[sin] = [ 0 {bench.RX_EMF:g} 60e9 ]\n  alter @vlo[sin] = [ 0 $lo {bench.F_LO:g} ]")
        return text.replace(stop, f"tran 0.5p {bench.WINDOW[1] * 1e9:g}n 0 0.5p")
    return change


def desense_db(runner, lo_volts, zout_lo):
    """LNA gain at F_RF with lo_volts of LO at its output, against none."""
    lo_emf = lo_volts * abs(zout_lo + bench.LOAD) / abs(zout_lo)
    path = runner.simulate("lna_tone", change=injected(lo_emf), name="lna_lo")
    quiet, loud = (transient_tone(path / f"lna_tone_{index}.txt") for index in (1, 2))
    return 20 * math.log10(loud / quiet)


def output_impedance(folder, freq):
    """LNA output impedance at freq, S22 interpolated between sweep points."""
    table = wrdata.read(folder / "lna_sp.txt")
    table.check_scale("frequency")
    s22 = table.complex("S_2_2")
    if not table.scale[0] <= freq <= table.scale[-1]:
        raise MeasureError(f"{freq:g} Hz lies outside the S-parameter sweep")
    reflection = np.interp(freq, table.scale, s22.real) + 1j * np.interp(freq, table.scale, s22.imag)
    return fit.impedance(reflection)


def transient_tone(file):
    return abs(bench.tone(bench.transient(file), "v(rf_out)", bench.F_RF))


def thevenin_db(port, current, zout, open_voltage):
    """In-place LNA source voltage, port + Zout current, against open_voltage."""
    return 20 * math.log10(abs(port + zout * current) / abs(open_voltage))


def per_volt_db(base, port, rf_levels, base_levels):
    """Mixer IF per port volt in place, against the 50 ohm runs at that level.

    Below the least level the least level's figure stands, because the mixer
    is linear there.
    """
    rf_levels = np.asarray(rf_levels, dtype=float)
    if port > rf_levels[-1]:
        raise MeasureError(f"port amplitude {port:.4g} V lies above the downconverter's levels")
    reference = np.interp(port, rf_levels, np.asarray(base_levels) / rf_levels)
    return 20 * math.log10(base / port / reference)


def corner(folder):
    folder = Path(folder).resolve()
    runner = bench.Runner(folder / "probe", folder / "header.spice", folder / "cells.spice")
    path = runner.simulate("rx_cg", change=probed, name="rx_probe")
    table = bench.transient(path / "if_60.txt")
    port = bench.tone(table, "v(lna_out)", bench.F_RF)
    current = bench.tone(table, "i(vport)", bench.F_RF)
    base = abs(bench.tone(table, "v(xdown.buf_in)", bench.F_IF))

    small = bench.lna_small_signal(folder / "lna_sp")
    lna_out = bench.lna_tones(folder / "lna_tone")
    levels = bench.down_levels(folder / "down_levels")
    open_voltage = lna_out[0] * bench.RX_EMF / bench.LNA_EMF[0] * (small["z22"] + bench.LOAD) / bench.LOAD
    down = bench.down_gain_db(levels)
    tone_db = 20 * math.log10(2 * lna_out[0] / bench.LNA_EMF[0])
    lo = abs(bench.tone(table, "v(lna_out)", bench.F_LO))
    return {
        "transistors": bench.rx_cg_db(path),
        "cascade_s21": 20 * math.log10(small["s21"]) + down,
        "cascade_tone": tone_db + down,
        "model": bench.rx_cg_db(folder / "model_rx_cg", settled=False),
        "model_z0": bench.rx_cg_db(folder / "model_rx_cg_z0", settled=False),
        "thevenin_db": thevenin_db(port, current, small["z22"], open_voltage),
        "per_volt_db": per_volt_db(base, abs(port), [row["rf"] for row in levels], [row["base"] for row in levels]),
        "zin": port / current,
        "zin_50": levels[0]["zin"],
        "lo_mv": 1e3 * lo,
        "desense_db": desense_db(runner, lo, output_impedance(folder / "lna_sp", bench.F_LO)),
    }


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    if not folders:
        raise MeasureError("give the model bench's run folder of each corner")
    lines = ["| Corner | Transistors | S21 cascade | Tone cascade | Model | Model, ports at 50 ohm "
             "| Transistors less tone cascade | Model less ports at 50 ohm | LNA source in place | Mixer IF per volt in place "
             "| Mixer input in place | Mixer input from 50 ohm | LO at LNA output | LNA alone with that LO |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    print("\n".join(lines), flush=True)
    for folder in folders:
        row = corner(folder)
        print(
            f"| {Path(folder).name} | {row['transistors']:.2f} | {row['cascade_s21']:.2f} | {row['cascade_tone']:.2f} "
            f"| {row['model']:.2f} | {row['model_z0']:.2f} | {row['transistors'] - row['cascade_tone']:+.2f} "
            f"| {row['model'] - row['model_z0']:+.2f} | {row['thevenin_db']:+.2f} | {row['per_volt_db']:+.2f} "
            f"| {row['zin'].real:.1f} {row['zin'].imag:+.1f}j | {row['zin_50'].real:.1f} {row['zin_50'].imag:+.1f}j "
            f"| {row['lo_mv']:.0f} mV | {row['desense_db']:+.2f} |", flush=True)


if __name__ == "__main__":
    sys.exit(run("model_interface", main))
