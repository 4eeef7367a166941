#!/usr/bin/env python3
# ==============================================================================
# wiring.py: LNA rows with the drawn wiring put back at the core pins
# ==============================================================================
# Decks, cell copies and a configuration that includes signoff/bagnar.toml are
# written to build/wiring/ and run by signoff on the extracted cores. Each
# path of the layout script's report (build/gds/paths.json) goes in series at
# its pin as a resistor and its lead inductance, with the kit's typical
# figures at tt and its high-resistance figures at ss_hot.
import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "wiring"
BENCHES = ["lna_sp", "lna_noise", "lna_dc"]
CORNERS = {"tt": "typical", "ss_hot": "high"}

# ------------------------------------------------------------------------------
# Rows read from the runs
# ------------------------------------------------------------------------------
ROWS = [
    ("lna_s21_flat", "lna_sp", "s21_ripple_db", "max", 3, "dB", "S21 ripple, 57 to 62 GHz"),
    ("lna_s11", "lna_sp", "s11_max_db", "max", -8, "dB", "S11 largest, 57 to 62 GHz"),
    ("lna_mu", "lna_sp", "mu_min", "min", 1, "", "mu least, 1 to 120 GHz"),
    ("lna_nf", "lna_noise", "nf_db", "max", 6, "dB", "NF at 60 GHz"),
    ("lna_nf_typ", "lna_noise", "nf_db", "max", 4.5, "dB", "NF at 60 GHz, typical (stretch)"),
    ("lna_vce_min", "lna_dc", "vce_min_v", "min", 1.1, "V", "VCE least"),
    ("lna_vce_max", "lna_dc", "vce_max_v", "max", 1.3, "V", "VCE largest"),
    ("", "lna_dc", "ilna_ma", "min", None, "mA", "supply current, both stages"),
]
FIGURE = re.compile(r"^(\w+) (\w+): (.*)$")


# ------------------------------------------------------------------------------
# Wired LNA
# ------------------------------------------------------------------------------
# Each core pin keeps its net name on the core side, so that probes read the
# device terminals, and the coil side gets _pin. Ports and the interstage node
# take the series elements on their own.
STAGE_PINS = {
    "lna1_core": ("xs1", "s1", ["vdd", "vss", "in", "bx", "ba", "ea", "ca", "eb", "bi", "bb", "cb", "out", "vst", "vbl", "vbu"]),
    "lna2_core": ("xs2", "s2", ["vdd", "vss", "ba", "ea", "ca", "eb", "bi", "bb", "cb", "out", "vst", "vbl", "vbu"]),
}


def wired_lna(text, paths, figures):
    """cells/lna.sp with a series resistor and inductor at every reported pin. The
    lead coils go, and each coil or line loses the leads that it included."""
    key = "ohm" if figures == "typical" else "ohm_high"
    lines = text.splitlines()
    added, renames, lead_of = [], {}, {}
    for cell, (instance, prefix, ports) in STAGE_PINS.items():
        pins = paths.get(cell)
        if not pins:
            sys.exit(f"wiring: no paths for {cell} in build/gds/paths.json")
        index = next((i for i, line in enumerate(lines) if line.split()[:1] == [instance]), None)
        if index is None:
            sys.exit(f"wiring: no instance {instance} in cells/lna.sp")
        words = lines[index].split()
        nodes = words[1:1 + len(ports)]
        for position, port in enumerate(ports):
            if port not in pins or port == "vss":
                continue
            node = nodes[position]
            core_side = node if node.startswith(prefix + "_") else f"{prefix}_{port}_core"
            pin_side = node + "_pin" if core_side == node else node
            if core_side == node:
                renames[node] = pin_side
            nodes[position] = core_side
            lead_of[pin_side] = pins[port]["lead_ph"]
            added += [f"rw_{prefix}_{port} {core_side} {prefix}_{port}_mid {pins[port][key]:.4f}",
                      f"lw_{prefix}_{port} {prefix}_{port}_mid {pin_side} {max(pins[port]['lead_ph'], 0.01):.2f}p"]
        lines[index] = " ".join([instance, *nodes, *words[1 + len(ports):]])
        if "vss" in pins:
            # The emitter coil returns to the common ground point through its own path
            coil = next((i for i, line in enumerate(lines) if re.match(rf"xle{prefix[1]}\s", line)), None)
            if coil is None:
                sys.exit(f"wiring: no emitter coil xle{prefix[1]} in cells/lna.sp")
            lines[coil] = re.sub(r"\bvss\b", f"{prefix}_ground", lines[coil], count=1)
            added += [f"rw_{prefix}_ground {prefix}_ground {prefix}_ground_mid {pins['vss'][key]:.4f}",
                      f"lw_{prefix}_ground {prefix}_ground_mid vss {max(pins['vss']['lead_ph'], 0.01):.2f}p"]
            lead_of[f"{prefix}_ground"] = pins["vss"]["lead_ph"]

    instances = {instance for instance, _, _ in STAGE_PINS.values()}
    result = []
    for line in lines:
        words = line.split()
        if not words or line.startswith("*") or words[0] in instances or words[0].startswith("."):
            result.append(line)
            continue
        words = [renames.get(word, word) for word in words]
        if words[0].startswith("xlead"):
            # The pins' own leads stand in for this coil
            keep, drop = (words[2], words[1]) if not words[2].endswith("_pin") else (words[1], words[2])
            merge = {drop: keep}
            added = [" ".join(merge.get(word, word) for word in item.split()) for item in added]
            continue
        value = next((i for i, word in enumerate(words) if word.startswith("l=")), None)
        leads = sum(lead_of.get(node, 0.0) for node in words[1:3])
        if value is not None and leads > 0:
            inductance = picohenry(words[value][2:])
            if inductance <= leads:
                sys.exit(f"wiring: {words[0]} is no longer than its leads")
            words[value] = f"l={inductance - leads:.2f}p"
        result.append(" ".join(words))
    end = next(i for i, line in enumerate(result) if line.startswith(".ends lna"))
    note = ["", "* Drawn wiring at the core pins, made by tools/wiring.py"]
    return "\n".join(result[:end] + note + added + [""] + result[end:]) + "\n"


def picohenry(text):
    scale = {"p": 1.0, "n": 1e3, "f": 1e-3}
    match = re.fullmatch(r"([0-9.]+)([pnf]?)", text)
    if not match:
        sys.exit(f"wiring: cannot read the inductance {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e12) if match.group(2) else float(match.group(1)) * 1e12


def write_tree(paths, figures):
    folder = WORK / figures
    cells = folder / "cells"
    if cells.exists():
        shutil.rmtree(cells)
    shutil.copytree(ROOT / "cells", cells)
    (cells / "lna.sp").write_text(wired_lna((ROOT / "cells" / "lna.sp").read_text(), paths, figures))
    benches = folder / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        lines = text.splitlines()
        lines[0] = lines[0] + ", drawn wiring at the core pins (tools/wiring.py)"
        (benches / f"{bench}.sp").write_text("\n".join(lines) + "\n")


def config():
    entries = ['# Made by tools/wiring.py: the LNA benches with the drawn wiring at the core pins',
               'include = "signoff/bagnar.toml"', ""]
    posts = {}
    for line in (ROOT / "signoff" / "bagnar.toml").read_text().split("[[bench]]")[1:]:
        name = re.search(r'name\s*=\s*"(\w+)"', line).group(1)
        post = re.search(r'^post\s*=\s*"(.*)"\s*$', line, re.M)
        posts[name] = post.group(1) if post else None
    for figures in CORNERS.values():
        for bench in BENCHES:
            entries += ["[[bench]]", f'name = "{bench}_{figures}"',
                        f'deck = "build/wiring/{figures}/benches/{bench}.sp"']
            if posts.get(bench):
                entries.append(f'post = "{posts[bench]}"')
            entries.append("")
    return "\n".join(entries)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def simulate(config_path, benches, corner, out):
    command = ["signoff", "sim", str(config_path), *benches, "--corner", corner,
               "--samples", "0", "-j", "2", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(2) == corner:
            bench = match.group(1).replace("_typical", "").replace("_high", "")
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                figures[bench, name.strip()] = float(value)
    if done.returncode != 0 or not figures:
        sys.exit(f"wiring: signoff sim at {corner} failed, see {out}.log")
    return figures


def judge(value, mode, limit):
    if limit is None:
        return ""
    return "met" if (value <= limit if mode == "max" else value >= limit) else "MISSED"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "layout", "cells", "benches", "signoff", "tools"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="LNA rows with and without the drawn wiring at the core pins.")
    parser.add_argument("--out", default=str(ROOT / "runs" / "wiring.md"))
    args = parser.parse_args()

    paths = json.loads((ROOT / "build" / "gds" / "paths.json").read_text())
    WORK.mkdir(parents=True, exist_ok=True)
    for figures in CORNERS.values():
        write_tree(paths, figures)
    config_path = WORK / "wiring.toml"
    config_path.write_text(config())

    results, good = {}, True
    for corner, figures in CORNERS.items():
        results[corner, "without"] = simulate(ROOT / "signoff" / "bagnar.toml", BENCHES, corner,
                                              WORK / f"plain_{corner}")
        results[corner, "with"] = simulate(config_path, [f"{b}_{figures}" for b in BENCHES], corner,
                                           WORK / f"wired_{corner}")

    lines = [
        "# LNA with its drawn wiring",
        "",
        "Made by `tools/wiring.py` (`make wiring`) at commit " + commit() + ".",
        "",
        "Both LNA cores and the bias are simulated from their extracted layout (capacitance",
        "only) and the mixer and IF buffer from their schematics. The wired runs put the",
        "layout script's path resistances and lead inductances in series at the pins of the",
        "extracted cores, with the kit's typical sheet and via figures at tt and its",
        "high-resistance figures at ss_hot. Every figure comes from `signoff sim` with",
        "`--samples 0`.",
        "",
        "## 1. Rows with and without the wiring",
        "",
        "The table gives every LNA row at tt and ss_hot.",
        "",
        "| Row | Figure | Limit | tt without | tt with | ss_hot without | ss_hot with |",
        "|---|---|---|---|---|---|---|",
    ]
    for row, bench, name, mode, limit, unit, about in ROWS:
        if row == "lna_nf_typ":
            corners = ["tt"]
        else:
            corners = list(CORNERS)
        cells = []
        for corner in CORNERS:
            for state in ("without", "with"):
                if corner not in corners:
                    cells.append("")
                    continue
                value = results[corner, state].get((bench, name))
                if value is None:
                    sys.exit(f"wiring: no {name} from {bench} at {corner} ({state})")
                verdict = judge(value, mode, limit)
                if state == "with" and verdict == "MISSED" and row != "lna_nf_typ":
                    good = False
                cells.append(f"{value:.4g}" + (f" {verdict}" if verdict != "met" and verdict else ""))
        bound = "" if limit is None else ("at most " if mode == "max" else "at least ") + f"{limit} {unit}".strip()
        lines.append(f"| {row or '(reported)'} | {about} | {bound} | " + " | ".join(cells) + " |")
    lines += ["", "## 2. Series elements", "",
              "The table gives the elements put at each pin, from the layout script's report.", "",
              "| Cell | Pin | Typical (ohm) | High (ohm) | Lead (um) | Lead (pH) |", "|---|---|---|---|---|---|"]
    for cell, pins in paths.items():
        for pin, figure in pins.items():
            lines.append(f"| {cell} | {pin} | {figure['ohm']:.3f} | {figure['ohm_high']:.3f} | "
                         f"{figure['lead_um']:.1f} | {figure['lead_ph']:.1f} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if not good:
        sys.exit("wiring: an LNA row misses with the wiring in place")


if __name__ == "__main__":
    main()
