#!/usr/bin/env python3
# ==============================================================================
# bias_loads.py: extracted node capacitances into bias_loop's copy
# ==============================================================================
# Each net's load is the sum of every extracted wiring capacitor on it, taken
# to ground, so a coupling capacitor counts on both of its nets. The supply
# and ground nets are left out, because the deck drives them.
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
BENCH   = ROOT / "benches/bias_loop.sp"
NETLIST = ROOT / "build/extracted/bias.spice"
BEGIN   = "* extracted wire loads of the drawn cell, written by make bias-loads"
END     = ".ends bias_loopcut"
SKIP    = {"vdd", "vss", "0"}
UNITS   = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def value(text):
    match = re.fullmatch(r"([-+\d.eE]+)([fpn]?)[fF]?", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def loads(text):
    """Capacitance on each net of an extracted netlist, in farads."""
    totals = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c") or len(words) < 4:
            continue
        farads = value(words[3])
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + farads
    if not totals:
        raise ValueError("no capacitor in the extracted netlist")
    return totals


def copy_nets(bench):
    match = re.search(r"(?ms)^\.subckt bias_loopcut\b.*?^\.ends", bench)
    if not match:
        raise ValueError("no bias_loopcut in the bench")
    nets = set()
    for line in match.group(0).splitlines()[1:]:
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            nets.update(word for word in words[1:] if "=" not in word)
    return nets


def section(totals, nets):
    lines = [BEGIN]
    for net in sorted(totals):
        if net in nets and net not in SKIP and totals[net] >= 0.5e-15:
            lines.append(f"cw_{net:<9} {net:<9} vss {totals[net] * 1e15:.1f}f")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="bias_loads.py", description="Write the extracted loads into bias_loop.")
    parser.add_argument("--extract", action="store_true", help="run signoff extract on the bias first")
    args = parser.parse_args()
    if args.extract:
        subprocess.run(["signoff", "extract", "signoff/lna.toml", "bias"], cwd=ROOT, check=True)
    try:
        totals = loads(NETLIST.read_text())
        bench = BENCH.read_text()
        start = bench.index("* estimated wire loads") if "* estimated wire loads" in bench else bench.index(BEGIN)
        stop = bench.index(END, start)
        BENCH.write_text(bench[:start] + section(totals, copy_nets(bench)) + "\n" + bench[stop:])
    except (OSError, ValueError) as error:
        sys.exit(f"bias_loads: {error}")


if __name__ == "__main__":
    main()
