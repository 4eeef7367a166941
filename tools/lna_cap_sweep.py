#!/usr/bin/env python3
# ==============================================================================
# lna_cap_sweep.py: LNA decks with capacitance added on core nodes
# ==============================================================================
# The decks and their configuration are written to build/cap_sweep/ and run by
# signoff, which supplies the corner and the cells. Nothing here is committed
# output, and no row reads these benches.
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "cap_sweep"

# ------------------------------------------------------------------------------
# Core nodes as the LNA bench sees them
# ------------------------------------------------------------------------------
# Stage 1's output is stage 2's base (s2_ba), and the bias pins are the bench's
# own nets vbl1, vbl2 and vbu.
NODES = [
    "rf_in", "xlna.s1_bx", "xlna.s1_ba", "xlna.s1_ea", "xlna.s1_ca", "xlna.s1_eb",
    "xlna.s1_bi", "xlna.s1_bb", "xlna.s1_cb", "xlna.s1_vst", "xlna.xs1.nla", "xlna.xs1.nlb",
    "xlna.s2_ba", "xlna.s2_ea", "xlna.s2_ca", "xlna.s2_eb", "xlna.s2_bi",
    "xlna.s2_bb", "xlna.s2_cb", "xlna.s2_vst", "xlna.xs2.nla", "xlna.xs2.nlb", "rf_out",
    "vbl1", "vbl2", "vbu",
]

# series capacitors, bridged rather than loaded
BRIDGES = [
    ("xlna.s1_ca", "xlna.s1_bi"), ("xlna.s1_cb", "xlna.s2_ba"),
    ("xlna.s2_ca", "xlna.s2_bi"), ("xlna.s2_cb", "rf_out"),
]

UNLOADED = "1e-21"


def label(node):
    return re.sub(r"\W", "_", node.replace("xlna.", ""))


def body(bench):
    """The bench deck without its control block, its include made relative to WORK."""
    text = (ROOT / "benches" / bench).read_text()
    text = text.replace(".include ../cells/", ".include ../../cells/")
    head, _, _ = text.partition(".control")
    return head


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def sweep_deck(added):
    cases = [(label(node), node, "0") for node in NODES]
    cases += [(f"{label(a)}__{label(b)}", a, b) for a, b in BRIDGES]
    lines = [f"* lna_cap_sweep: S21 at 60 GHz with {added} added on one core node at a time", body("lna_sp.sp")]
    lines += [f"cadd_{name} {a} {b} {UNLOADED}" for name, a, b in cases]
    lines += [".control", "set num_threads=1",
              "sp lin 3 59e9 61e9", "let s21_none_db = db(S_2_1)[1]", "print s21_none_db"]
    for name, _, _ in cases:
        lines += [f"alter cadd_{name} {added}",
                  "sp lin 3 59e9 61e9",
                  f"let s21_{name}_db = db(S_2_1)[1]",
                  f"print s21_{name}_db",
                  f"alter cadd_{name} {UNLOADED}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def loaded_noise_deck(added):
    text = (ROOT / "benches" / "lna_noise.sp").read_text().replace(".include ../cells/", ".include ../../cells/")
    head, _, tail = text.partition(".control")
    caps = [f"cadd_{label(node)} {node} 0 {added}" for node in NODES]
    title = f"* lna_noise_loaded: LNA noise figure with {added} on every core node"
    head = "\n".join([title] + head.splitlines()[1:] + caps) + "\n"
    return head + ".control" + tail


def config():
    return "\n".join([
        'include = "signoff/bagnar.toml"',
        "",
        "[[bench]]",
        'name = "lna_cap_sweep"',
        'deck = "build/cap_sweep/lna_cap_sweep.sp"',
        "",
        "[[bench]]",
        'name = "lna_noise_loaded"',
        'deck = "build/cap_sweep/lna_noise_loaded.sp"',
        'post = "python3 -m meas.nf --column inoise_spectrum --freq 60e9 --rs 50 $SIGNOFF_DIR/lna_noise.txt"',
        "",
    ])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(bench, corner):
    out = WORK / f"{bench}_{corner}"
    command = ["signoff", "sim", str(WORK / "cap_sweep.toml"), bench, "--corner", corner,
               "--out", str(out), "-j", "1", "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"{bench} at {corner} failed:\n{done.stdout}{done.stderr}")
    figures = {}
    for line in (out / "spec" / bench / corner / "run.log").read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return done.stdout, figures


def main():
    parser = argparse.ArgumentParser(description="Run the LNA with capacitance added on its core nodes.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--added", default="1f", help="capacitance for the sweep, one node at a time")
    parser.add_argument("--loaded", default="3f", help="capacitance on every node for the noise run")
    parser.add_argument("--noise-corner", default="ss_hot")
    args = parser.parse_args()

    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "lna_cap_sweep.sp").write_text(sweep_deck(args.added))
    (WORK / "lna_noise_loaded.sp").write_text(loaded_noise_deck(args.loaded))
    (WORK / "cap_sweep.toml").write_text(config())

    _, figures = simulate("lna_cap_sweep", args.corner)
    try:
        base = float(figures["s21_none_db"])
    except (KeyError, ValueError):
        sys.exit("no S21 without added capacitance in the sweep's log")
    print(f"| Node | S21 at 60 GHz (dB) | Change (dB) |")
    print(f"|---|---|---|")
    print(f"| none | {base:.3f} | |")
    worst = 0.0
    for name, text in figures.items():
        if name == "s21_none_db" or not name.startswith("s21_"):
            continue
        value = float(text)
        worst = max(worst, abs(value - base))
        node = name[len("s21_"):-len("_db")].replace("__", " to ")
        print(f"| {node} | {value:.3f} | {value - base:+.3f} |")
    print(f"\nlargest change {worst:.3f} dB for {args.added} at {args.corner}")

    stdout, _ = simulate("lna_noise_loaded", args.noise_corner)
    print(f"\n{args.loaded} on every node at {args.noise_corner}: {stdout.splitlines()[0]}")


if __name__ == "__main__":
    main()
