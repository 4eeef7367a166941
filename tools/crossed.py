#!/usr/bin/env python3
# ==============================================================================
# crossed.py: LNA rows at the crossed corners
# ==============================================================================
# The configuration is written to build/crossed/ and run by signoff, which
# supplies the models and the extracted cores. No CI row reads these corners.
import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "crossed"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# name, process, hbt, res and cap, supply, temperature
CROSSINGS = [
    ("ff_hot_lv",          "ff", "bcs", "bcs", 2.4, 85),
    ("ff_cold_lv",         "ff", "bcs", "bcs", 2.4, -20),
    ("ss_cold_hv",         "ss", "wcs", "wcs", 2.6, -20),
    ("ss_hot_hv",          "ss", "wcs", "wcs", 2.6, 85),
    ("ff_pslow_cold",      "ff", "bcs", "wcs", 2.5, -20),
    ("ff_pslow_hot",       "ff", "bcs", "wcs", 2.5, 85),
    ("ss_pfast_cold",      "ss", "wcs", "bcs", 2.5, -20),
    ("ss_pfast_hot",       "ss", "wcs", "bcs", 2.5, 85),
    ("mos_ss_hbt_ff_cold", "ss", "bcs", None,  2.5, -20),
    ("mos_ss_hbt_ff_hot",  "ss", "bcs", None,  2.5, 85),
    ("mos_ff_hbt_ss_cold", "ff", "wcs", None,  2.5, -20),
    ("mos_ff_hbt_ss_hot",  "ff", "wcs", None,  2.5, 85),
]

# row, heading, digits, limit test
ROWS = [
    ("lna_s21_flat", "Ripple (dB)",     2, lambda v: v <= 3),
    ("lna_s11",      "S11 (dB)",        2, lambda v: v <= -8),
    ("lna_mu",       "mu",              3, lambda v: v > 1),
    ("lna_nf",       "NF (dB)",         2, lambda v: v <= 6),
    ("lna_vce_min",  "VCE least (V)",   3, lambda v: v >= 1.1),
    ("lna_vce_max",  "VCE largest (V)", 3, lambda v: v <= 1.3),
]


def configuration(base):
    lines = ["# written by tools/crossed.py", f'include = "{base}"', ""]
    for name, process, hbt, passives, vdd, temp in CROSSINGS:
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {vdd}",
                  f"temp    = {temp}", f'hbt     = "{hbt}"']
        if passives:
            lines += [f'res     = "{passives}"', f'cap     = "{passives}"']
        lines.append("")
    return "\n".join(lines)


def read_values(folder):
    """Row values by (corner, row) from signoff's values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"crossed: {path} is missing")
    values = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                values[row["where"], row["row"]] = float(row["value"])
            except (KeyError, ValueError):
                sys.exit(f"crossed: {path}: unreadable row {row}")
    return values


def table(values):
    lines = ["| Crossing | " + " | ".join(head for _, head, _, _ in ROWS) + " |",
             "|---|" + "---|" * len(ROWS)]
    misses = []
    for name, *_ in CROSSINGS:
        cells = []
        for row, head, digits, holds in ROWS:
            if (name, row) not in values:
                sys.exit(f"crossed: no {row} at {name}")
            value = values[name, row]
            cells.append(f"{value:.{digits}f}")
            if not holds(value):
                misses.append(f"{name} {row} = {value:.3f}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines), misses


def main():
    parser = argparse.ArgumentParser(prog="crossed.py", description="Run the LNA benches at the crossed corners.")
    parser.add_argument("--base", default="signoff/bagnar.toml")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    WORK.mkdir(parents=True, exist_ok=True)
    config = WORK / "crossed.toml"
    config.write_text(configuration(args.base))
    out = WORK / "sim"
    corners = ",".join(name for name, *_ in CROSSINGS)
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "lna_sp", "lna_noise", "lna_dc",
                           "--corner", corners, "--samples", "0", "-j", str(args.jobs), "--out", str(out)],
                          cwd=ROOT)
    if done.returncode:
        sys.exit(f"crossed: signoff sim exited {done.returncode}")
    text, misses = table(read_values(out))
    print(text)
    for miss in misses:
        print(f"miss: {miss}")


if __name__ == "__main__":
    main()
