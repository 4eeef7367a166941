# ==============================================================================
# records.py: receiver records through the fitted model
# ==============================================================================
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError
from meas.command import Parser, emit, run
from meas.p1db import compression_point
from meas.tone import transient
from model import bench, fit

LO_BAND     = (51.2e9, 54.2e9, 56.2e9)
RF_SWEEP    = tuple(round(57e9 + 0.2e9 * index, -6) for index in range(26))
IM3_EMF     = (0.006325, 0.011247, 0.02)
IM3_TONES   = (60.0e9, 60.1e9)
IM3_PRODUCTS = (5.7e9, 6.0e9)
IM3_FUNDAMENTALS = (5.8e9, 5.9e9)

# The transistor sweep stops at -20 dBm, where its levels still settle. The
# model holds no slow loop, so its sweep goes on to -14 dBm, because at the
# slow corners its gain has not fallen 1 dB by -20 dBm.
P1DB_EXTRA  = (-17, -14)

# ------------------------------------------------------------------------------
# Deck changes
# ------------------------------------------------------------------------------

def retuned(lo, rf=None):
    """Move the LO to lo and each RF tone with it, or to rf for a lone tone."""
    def change(text):
        def tone(match):
            old = float(match.group(2)) * 1e9
            new = rf if rf is not None else old - bench.F_LO + lo
            return f"sin(0 {match.group(1)} {new / 1e9:.1f}e9"
        text, count = re.subn(r"^(vlo .*sin\(0 [\d.]+ )54\.2e9", lambda match: f"{match.group(1)}{lo / 1e9:.1f}e9", text, flags=re.M)
        if count != 1:
            raise MeasureError(f"{count} LO sources, expected one")
        lines = [re.sub(r"sin\(0 ([\d.]+) ([\d.]+)e9", tone, line) if line.startswith("vrf") else line
                 for line in text.splitlines()]
        return "\n".join(lines) + "\n"
    return change


def im3_level(emf):
    def change(text):
        text, count = re.subn(r"sin\(0 0\.02 (60\.[01]e9)\)", lambda match: f"sin(0 {emf} {match.group(1)})", text)
        if count != 2:
            raise MeasureError(f"{count} RF tones in rx_im3, expected two")
        return text
    return change


def extended_sweep(text):
    """rx_p1db with the levels of P1DB_EXTRA after its own."""
    if text.count(".endc") != 1 or "wrdata if_p1.txt" not in text:
        raise MeasureError("rx_p1db no longer has the sweep this record extends")
    blocks = []
    for index, power in enumerate(P1DB_EXTRA, start=len(bench.P1DB_DBM) + 1):
        emf = math.sqrt(8 * bench.LOAD * 10 ** (power / 10) * 1e-3)
        blocks.append(f"alter @vrf[sin] = [ 0 {emf:.6f} 60e9 ]\n"
                      f"tran 0.5p {bench.RX_STOP * 1e9:g}n 0 0.5p\n"
                      f"wrdata if_p{index}.txt v(if_out) i(vdd)\n\n")
    return text.replace(".endc", "".join(blocks) + ".endc")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def model_p1db(path):
    """Input P1dB of the model's extended sweep, with the gain at each level."""
    powers = list(bench.P1DB_DBM) + list(P1DB_EXTRA)
    gains = [bench.receiver_gain_db(path / f"if_p{index}.txt", power, settled=False)
             for index, power in enumerate(powers, start=1)]
    return compression_point(powers, gains), powers, gains


def iip3_dbm(path, emf):
    """Input IP3 per tone from the lower and upper products, the worse one."""
    table = transient(path / "rx_im3.txt")
    fundamentals = [abs(bench.tone(table, "v(if_out)", freq, bench.IF_WINDOW)) for freq in IM3_FUNDAMENTALS]
    products = [abs(bench.tone(table, "v(if_out)", freq, bench.IF_WINDOW)) for freq in IM3_PRODUCTS]
    if min(products) <= 0:
        raise MeasureError(f"{table.path}: no third-order product found")
    tone_dbm = bench.available_dbm(emf)
    return min(tone_dbm + 10 * math.log10(fundamental / product)
               for fundamental, product in zip(fundamentals, products))


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def records(runner, corner, out):
    figures = []
    paths, _, _ = bench.fitted(runner, before=["rx_if", "rx_im3"] if corner == "tt" else [])

    # input P1dB through the model
    ip1db, powers, gains = model_p1db(runner.simulate("rx_p1db", model=True, change=extended_sweep))
    figures.append(("ip1db_dbm", ip1db))
    write_csv(out / f"compression_{corner}.csv", ["pin_dbm", "model_gain_db"], zip(powers, gains))
    if corner != "tt":
        return figures

    # conversion gain against RF frequency, IF held at 5.8 GHz
    rows = []
    for rf in RF_SWEEP:
        path = runner.simulate("rx_cg", model=True, change=retuned(rf - bench.F_IF, rf), name=f"model_cg_{rf / 1e9:.1f}")
        rows.append((rf / 1e9, bench.rx_cg_db(path, settled=False)))
    write_csv(out / "cg_rf_tt.csv", ["rf_ghz", "model_cg_db"], rows)
    figures.append(("cg_rf_min_db", min(gain for _, gain in rows)))

    # IF response over the LO band, and one transistor run at 54.2 GHz
    transistor = bench.if_response_db(paths["rx_if"] / "rx_if.txt", bench.RX_TONE_EMF)
    columns = {"transistor_54.2": transistor}
    for lo in LO_BAND:
        path = runner.simulate("rx_if", model=True, change=retuned(lo), name=f"model_if_{lo / 1e9:.1f}")
        response = bench.if_response_db(path / "rx_if.txt", bench.RX_TONE_EMF)
        columns[f"model_{lo / 1e9:.1f}"] = response
        figures.append((f"if_ripple_lo{lo / 1e9:.1f}_db".replace(".", "p"), fit.ripple_db(response)))
    figures.append(("if_ripple_transistor_db", fit.ripple_db(transistor)))
    figures.append(("if_worst_diff_db", float(np.max(np.abs(columns["model_54.2"] - transistor)))))
    write_csv(out / "if_response_tt.csv", ["if_ghz", *columns],
              zip([freq / 1e9 for freq in bench.IF_TONES], *columns.values()))

    # two-tone intermodulation, model at three levels, transistors at one
    for emf in IM3_EMF:
        path = runner.simulate("rx_im3", model=True, change=im3_level(emf), name=f"model_im3_{emf:g}")
        figures.append((f"model_iip3_at_{-bench.available_dbm(emf):.0f}_dbm", iip3_dbm(path, emf)))
    figures.append(("transistor_iip3_dbm", iip3_dbm(paths["rx_im3"], IM3_EMF[-1])))
    return figures


def main(argv=None):
    parser = Parser(prog="model.records", description="Receiver records through the model at one corner.")
    parser.add_argument("--out", required=True, help="folder for the CSV tables")
    args = parser.parse_args(argv)
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "corner": "SIGNOFF_CORNER"}
    values = {key: os.environ.get(name) for key, name in names.items()}
    missing = [name for key, name in names.items() if not values[key]]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    runner = bench.Runner(values["dir"], values["header"], values["netlist"])
    emit(records(runner, values["corner"], Path(args.out).resolve()))


if __name__ == "__main__":
    sys.exit(run("model.records", main))
