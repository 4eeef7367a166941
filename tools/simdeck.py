#!/usr/bin/env python3
# ==============================================================================
# simdeck.py: run one bench deck by hand at one corner
# ==============================================================================
# Benches carry no .lib or .temp of their own, because signoff adds them, so a
# run by hand needs them added here.
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "tt":      ("tt", 2.5, 27,  "typ"),
    "ss_cold": ("ss", 2.4, -20, "wcs"),
    "ss_hot":  ("ss", 2.4, 85,  "wcs"),
    "ff_cold": ("ff", 2.6, -20, "bcs"),
    "ff_hot":  ("ff", 2.6, 85,  "bcs"),
}


def header(corner, mismatch):
    process, vdd, temp, passive = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if mismatch else ""
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{passive}{end}", "CAP": f"cap_{passive}{end}", "HBT": f"hbt_{passive}{end}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    return lines + [f".temp {temp}", f".param vdd={vdd}"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--dir")
    parser.add_argument("--seed", type=int)
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    folder = Path(args.dir or f"build/sim/{deck.stem}_{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(kit, folder / ".spiceinit")

    body = deck.read_text().split("\n")
    body = [line.replace("$ROOT", str(Path.cwd())) for line in body[1:]]
    body = [f".include {deck.parent / line.split()[1]}" if line.lower().startswith(".include") and not line.split()[1].startswith("/") else line
            for line in body]
    seed = [f".option seed={args.seed}"] if args.seed else []
    text = "\n".join([f"* {deck.name} at {args.corner}", *header(args.corner, args.seed is not None), *seed, *body])
    run = folder / "run.sp"
    run.write_text(text + "\n")

    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
