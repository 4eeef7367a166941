# ==============================================================================
# plots.py: datasheet plots from signoff bench runs
# ==============================================================================
import argparse
import os
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from meas import MeasureError, wrdata
from meas.command import run
from meas.nf import noise_figure_db
from meas.p1db import compression_point
from meas.sp import db
from meas.tone import file_gain_db

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = "signoff/bagnar.toml"
LIMITS   = "signoff/bagnar.limits.toml"
RUNS     = "build/plots"
RECORDS  = "build/records"
PARALLEL = 2

CORNERS = ("tt", "ss_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ff_cold": "tab:blue"}

SIZE_IN = (6.4, 4.2)
DPI     = 100

# RF of each rx_band transient, as its deck sets it
BAND_GHZ = {"if_57.txt": 57.0, "if_60.txt": 60.0, "if_62.txt": 62.0}

SP_SHOWN_GHZ = (40.0, 80.0)
SP_FLOOR_DB  = -22.0


# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
# Tone windows, loads, powers and file names are read from each bench's post
# command, so the plots measure exactly what sign-off measures.

def post_options(post):
    """Options and file names of a `python3 -m meas.X ...` post command."""
    try:
        words = shlex.split(post)
    except ValueError as error:
        raise MeasureError(f"post command cannot be split ({error}): {post}") from None
    if len(words) < 3 or words[:2] != ["python3", "-m"] or not words[2].startswith("meas."):
        raise MeasureError(f"post command is not a meas module: {post}")

    options, files, values = {}, [], None
    for word in words[3:]:
        if word == "&&":
            break
        if word.startswith("--"):
            values = options.setdefault(word, [])
        elif word.startswith("$SIGNOFF_DIR/"):
            files.append(word.removeprefix("$SIGNOFF_DIR/"))
            values = None
        elif values is None:
            raise MeasureError(f"'{word}' follows no option in: {post}")
        else:
            values.append(word)
    if not files:
        raise MeasureError(f"post command names no file: {post}")
    return options, files


def numbers(options, name, count=1):
    values = options.get(name)
    if values is None:
        raise MeasureError(f"post command has no {name}")
    if len(values) != count:
        raise MeasureError(f"{name} has {len(values)} values where {count} were expected")
    try:
        return [float(value) for value in values]
    except ValueError:
        raise MeasureError(f"{name} {' '.join(values)} is not a list of numbers") from None


def text(options, name):
    values = options.get(name)
    if not values or len(values) != 1:
        raise MeasureError(f"post command needs exactly one {name}")
    return values[0]


def tone(options):
    """Column, frequency, window and load of a transient's IF tone."""
    freq, start, stop, load = (numbers(options, name)[0] for name in ("--freq", "--start", "--stop", "--load"))
    return text(options, "--column"), freq, start, stop, load


def windows(options, count):
    """Read window of each of count files, from one --start and --stop or one per file."""
    found = []
    for name in ("--start", "--stop"):
        values = options.get(name) or []
        found.append(numbers(options, name, 1 if len(values) == 1 else count) * (count if len(values) == 1 else 1))
    return list(zip(*found))


class Runs:
    """Bench posts, limits and run folders under one plots folder."""

    def __init__(self, folder, root=ROOT):
        self.root = Path(root)
        self.folder_path = self.root / folder
        with open(self.root / CONFIG, "rb") as file:
            self.posts = {bench["name"]: bench.get("post", "") for bench in tomllib.load(file)["bench"]}
        with open(self.root / LIMITS, "rb") as file:
            self.rows = {row["name"]: row for row in tomllib.load(file)["spec"]}

    def post(self, bench):
        if not self.posts.get(bench):
            raise MeasureError(f"{CONFIG} has no post command for bench {bench}")
        return post_options(self.posts[bench])

    def limit(self, row):
        entry = self.rows.get(row, {})
        level = entry.get("max", entry.get("min"))
        if level is None:
            raise MeasureError(f"{LIMITS} has no limit for row {row}")
        return level

    def corner_folder(self, corner):
        return self.folder_path / corner

    def run(self, bench, corner):
        return self.corner_folder(corner) / "spec" / bench / corner


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def needs(plots):
    """Benches to run at each corner, corners in their first-named order."""
    benches = {}
    for _, _, plot_benches, plot_corners in plots:
        for corner in plot_corners:
            for bench in plot_benches:
                benches.setdefault(corner, [])
                if bench not in benches[corner]:
                    benches[corner].append(bench)
    return benches


def simulate_corner(runs, corner, benches):
    folder = runs.corner_folder(corner)
    log = folder.parent / f"{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", os.path.relpath(folder, runs.root)]
    print(" ".join(command), flush=True)
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=runs.root, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        return f"{' '.join(command)} exited with {result.returncode}, see {log}"
    return None


def simulate(runs, benches):
    """One signoff sim for each corner, at most PARALLEL at once."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = [pool.submit(simulate_corner, runs, corner, names) for corner, names in benches.items()]
        failures = [message for message in (job.result() for job in jobs) if message]
    if failures:
        raise MeasureError("; ".join(failures))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def new_figure():
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    axes = figure.subplots()
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def limit_line(axes, level, label):
    axes.axhline(level, color="0.5", linestyle=":", linewidth=1)
    axes.annotate(label, (0.01, level), xycoords=("axes fraction", "data"), textcoords="offset points",
                  xytext=(0, 3), fontsize=8, color="0.4")


def read_table(path, scale):
    table = wrdata.read(path)
    table.check_scale(scale)
    return table


def compression(powers, gains):
    """Sweep sorted by input power, with the ideal line and the P1dB point.

    Returns input powers, output powers, the ideal output (the gain at the
    lowest power held throughout), and the P1dB input and output powers.
    """
    if len(powers) != len(gains):
        raise MeasureError(f"{len(powers)} powers for {len(gains)} gains")
    order = np.argsort(powers)
    inputs = np.asarray(powers, dtype=float)[order]
    outputs = inputs + np.asarray(gains, dtype=float)[order]
    ideal = inputs + (outputs[0] - inputs[0])
    point = compression_point(list(powers), list(gains))
    return inputs, outputs, ideal, (point, point + (outputs[0] - inputs[0]) - 1.0)


def record(runs, name):
    """A CSV table that make model-records leaves, as named columns."""
    path = runs.records / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing (make model-records)")
    try:
        table = np.genfromtxt(path, delimiter=",", names=True, deletechars="")
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.size < 2 or any(np.any(~np.isfinite(table[name])) for name in table.dtype.names):
        raise MeasureError(f"{path}: too few rows or a value that is not a number")
    return table


def noise_figure_curve(freq, density, source_ohm):
    return np.array([noise_figure_db(freq, density, at, source_ohm) for at in freq])


def band_gains(runs, corner):
    options, files = runs.post("rx_band")
    column, freq, start, stop, load = tone(options)
    prf_dbm = numbers(options, "--prf-dbm")[0]
    unknown = [name for name in files if name not in BAND_GHZ]
    if unknown:
        raise MeasureError(f"rx_band file {unknown[0]} has no RF frequency in BAND_GHZ")
    folder = runs.run("rx_band", corner)
    gains = [file_gain_db(folder / name, column, freq, start, stop, load, prf_dbm) for name in files]
    return [BAND_GHZ[name] for name in files], gains


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_lna_sp(runs, corners, path):
    options, files = runs.post("lna_sp")
    low, high = numbers(options, "--band", 2)
    figure, axes = new_figure()
    axes.axvspan(low / 1e9, high / 1e9, color="0.92", zorder=0)

    for corner in corners:
        table = read_table(runs.run("lna_sp", corner) / files[0], "frequency")
        freq = table.scale / 1e9
        shown = (freq >= SP_SHOWN_GHZ[0]) & (freq <= SP_SHOWN_GHZ[1])
        colour = COLOURS.get(corner)
        axes.plot(freq[shown], db(table.complex("S_2_1"))[shown], color=colour, label=f"|S21| {corner}")
        axes.plot(freq[shown], db(table.complex("S_1_1"))[shown], color=colour, linestyle="--",
                  label=f"|S11| {corner}")

    limit_line(axes, runs.limit("lna_s11"), "S11 limit")
    axes.set_xlim(*SP_SHOWN_GHZ)
    axes.set_ylim(bottom=min(axes.get_ylim()[0], SP_FLOOR_DB))
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Magnitude (dB)")
    axes.set_title("LNA S-parameters, extracted cores")
    axes.legend(ncol=3, fontsize=8, loc="lower center")
    save(figure, path)


def plot_lna_nf(runs, corners, path):
    options, files = runs.post("lna_noise")
    column = text(options, "--column")
    source_ohm = numbers(options, "--rs")[0]
    figure, axes = new_figure()

    for corner in corners:
        table = read_table(runs.run("lna_noise", corner) / files[0], "frequency")
        curve = noise_figure_curve(table.scale, table.real(column), source_ohm)
        axes.plot(table.scale / 1e9, curve, marker="o", markersize=3, color=COLOURS.get(corner), label=corner)

    limit_line(axes, runs.limit("lna_nf"), "limit at 60 GHz")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("LNA noise figure, 50 ohm source at 290 K, extracted cores")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_compression(runs, corners, path):
    options, files = runs.post("rx_p1db")
    column, freq, load = text(options, "--column"), numbers(options, "--freq")[0], numbers(options, "--load")[0]
    powers = numbers(options, "--prf-dbm", len(files))
    figure, axes = new_figure()

    for corner in corners:
        folder = runs.run("rx_p1db", corner)
        gains = [file_gain_db(folder / name, column, freq, start, stop, load, power)
                 for name, power, (start, stop) in zip(files, powers, windows(options, len(files)))]
        inputs, outputs, ideal, (p1db_in, p1db_out) = compression(powers, gains)
        colour = COLOURS.get(corner)
        axes.plot(inputs, ideal, color="0.55", linestyle="--", label=f"linear, {corner}")
        axes.plot(inputs, outputs, marker="o", markersize=4, color=colour, label=f"simulated, {corner}")
        axes.plot([p1db_in], [p1db_out], marker="D", markersize=7, color="tab:orange", linestyle="none")
        axes.annotate(f"P1dB {p1db_in:.1f} dBm", (p1db_in, p1db_out), textcoords="offset points",
                      xytext=(8, -14), fontsize=9)
        model = record(runs, f"compression_{corner}.csv")
        axes.plot(model["pin_dbm"], model["pin_dbm"] + model["model_gain_db"], color="tab:green",
                  linestyle="-.", label=f"model, {corner}")

    axes.set_xlabel("Available RF input power at 60 GHz (dBm)")
    axes.set_ylabel("IF output power at 5.8 GHz (dBm)")
    axes.set_title("Receiver compression, extracted LNA and bias, and model")
    axes.legend(fontsize=8, loc="upper left")
    save(figure, path)


def plot_cg_band(runs, corners, path):
    figure, axes = new_figure()

    for corner in corners:
        freq, gains = band_gains(runs, corner)
        axes.plot(freq, gains, marker="o", color=COLOURS.get(corner), label=corner)

    model = record(runs, "cg_rf_tt.csv")
    axes.plot(model["rf_ghz"], model["model_cg_db"], color="tab:green", linestyle="-.", label="model, tt")

    axes.set_xlabel("RF frequency (GHz), IF 5.8 GHz")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Conversion gain, RF -30 dBm: transistors (points) and model")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_if_response(runs, corners, path):
    table = record(runs, "if_response_tt.csv")
    figure, axes = new_figure()
    styles = {"model_51.2": ("tab:blue", "-."), "model_54.2": ("tab:green", "-."), "model_56.2": ("tab:red", "-.")}
    for name, (colour, line) in styles.items():
        axes.plot(table["if_ghz"], table[name], color=colour, linestyle=line, label=f"model, LO {name[6:]} GHz")
    axes.plot(table["if_ghz"], table["transistor_54.2"], marker="o", color="black", linestyle="none",
              label="transistors, LO 54.2 GHz")
    axes.set_xlabel("IF frequency (GHz)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Receiver IF response at tt, twelve tones of -50 dBm")
    axes.legend(fontsize=8)
    save(figure, path)


# Output file, function, benches, corners
PLOTS = [
    ("lna_sp.png",      plot_lna_sp,      ["lna_sp"],    CORNERS),
    ("lna_nf.png",      plot_lna_nf,      ["lna_noise"], CORNERS),
    ("compression.png", plot_compression, ["rx_p1db"],   ("tt",)),
    ("cg_band.png",     plot_cg_band,     ["rx_band"],   CORNERS),
    ("if_response.png", plot_if_response, [],            ("tt",)),
]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def draw_all(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Run the benches and draw the datasheet plots.")
    parser.add_argument("--reuse", action="store_true", help=f"draw from the runs already under {RUNS}")
    parser.add_argument("--runs", default=RUNS, help="folder of the bench runs, under the project's root")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder the PNG files go to")
    parser.add_argument("--records", default=RECORDS, help="folder of the model's CSV records, under the project's root")
    args = parser.parse_args(argv)

    runs = Runs(args.runs)
    runs.records = ROOT / args.records
    if not args.reuse:
        simulate(runs, needs(PLOTS))
    for name, draw, _, corners in PLOTS:
        path = Path(args.doc) / name
        draw(runs, corners, path)
        print(f"wrote {path}")


def main(argv=None):
    return run("plots.py", draw_all, argv)


if __name__ == "__main__":
    sys.exit(main())
