#!/usr/bin/env python3
# ==============================================================================
# characterise.py: npn13G2 and sg13_lv_nmos sizing tables
# ==============================================================================
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import MeasureError
from meas.noisepar import noise_parameters

ROOT    = Path(__file__).resolve().parents[1]
HERE    = ROOT / "char"
RUNS    = ROOT / "build" / "char"
COMMAND = "make tables (python3 -m char.characterise)"

BOLTZMANN = 1.380649e-23
T0        = 290.0

TEMPERATURES = (27, -20, 85)
WORKERS      = 2

# npn13G2 bench
NX           = (1, 2, 4, 6)
VCE          = 1.2
JC_MA        = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0)
F_NOISE      = 60e9
F_GM         = 1e9
H21_CLEAN    = 10.0
SOURCE_SHAPE = (1, 2, 0.5, 1 + 1j, 1 - 1j, 1 + 2j, 0.5 + 1j, 2 - 1j)

# sg13_lv_nmos bench
MOS_W       = 10e-6
MOS_L       = 0.13e-6
MOS_FINGERS = 10
VDS         = 0.6
VGS         = tuple(round(0.2 + 0.05 * k, 3) for k in range(21))
F_LOW       = 1e7
SUMMARY_VGS = (0.4, 0.5, 0.6, 0.8, 1.0, 1.2)

# noise check grid
CHECK_TEMP = 27
CHECK_NX   = 4
CHECK_JC   = 0.75
CHECK_RS   = tuple(np.linspace(30.0, 150.0, 13))
CHECK_XS   = tuple(np.linspace(40.0, 200.0, 17))

# table columns
NPN_COLUMNS   = ("temp_c", "nx", "ic_ma", "jc_ma_per_emitter", "vbe_v", "beta", "gm_ms", "ft_ghz",
                 "fmax_ghz", "nfmin_db_60g", "rs_opt_ohm", "xs_opt_ohm", "rn_ohm")
MOS_COLUMNS   = ("temp_c", "vgs_v", "id_ua", "id_per_w_ua_per_um", "gm_over_id", "ft_ghz",
                 "ron_ohm", "ron_times_w_ohm_um")
CHECK_COLUMNS = ("method", "points", "nf_db_60g", "rs_ohm", "xs_ohm", "model_error_db")

# Singular-matrix warnings are not taken as failures. The hot HBT points need
# gmin stepping, which prints them on its way, and every point's bias is read
# back and checked instead.
FAILURE = re.compile(r"error|aborted|too small|no convergence|failed", re.IGNORECASE)


class CharError(Exception):
    """A run or a figure that cannot be trusted."""


# ------------------------------------------------------------------------------
# Kit and ngspice
# ------------------------------------------------------------------------------

def kit():
    if "PDK_ROOT" not in os.environ:
        raise CharError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")


def library(name, section):
    return f".lib {kit() / 'models' / name} {section}"


def run_deck(name, text, runs=None):
    """Run one deck in its own folder under runs (build/char) and return that folder."""
    folder = (runs or RUNS) / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit() / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or problems:
        raise CharError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(problems[:3])}")
    return folder


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two adjacent columns under one name and comes
    back as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CharError(f"{path}: no data")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError as error:
        raise CharError(f"{path}: unreadable data ({error})") from None
    if data.shape[1] != len(names):
        raise CharError(f"{path}: {len(names)} names for {data.shape[1]} columns")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


# ------------------------------------------------------------------------------
# Two-port figures
# ------------------------------------------------------------------------------

def transit_frequency(freq, h21, clean=H21_CLEAN):
    """fT as f*|h21| taken where |h21| first falls through `clean`.

    Above about fT/2 the feed-through of C_bc flattens |h21|, so a direct
    unity crossing reads high. Where |h21| starts below `clean` the product
    at the first point is used.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.abs(np.asarray(h21))
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise CharError("h21 sweep needs three or more rising frequencies")
    product = freq * gain
    if gain[0] <= clean:
        return product[0]
    below = np.nonzero(gain <= clean)[0]
    if below.size == 0:
        raise CharError(f"|h21| stays above {clean:g} up to {freq[-1]:g} Hz")
    k = below[0]
    weight = math.log(gain[k - 1] / clean) / math.log(gain[k - 1] / gain[k])
    return math.exp(math.log(product[k - 1]) + weight * math.log(product[k] / product[k - 1]))


def mason_u(y11, y12, y21, y22):
    """Mason's unilateral gain from Y-parameters."""
    denominator = 4 * (y11.real * y22.real - y12.real * y21.real)
    if denominator <= 0:
        raise CharError("two-port is active at its ports, U is undefined")
    return abs(y21 - y12) ** 2 / denominator


def noise_factor(density, source_ohm):
    return density**2 / (4 * BOLTZMANN * T0 * source_ohm)


def source_elements(impedance, freq=F_NOISE):
    """Series R, L and C that give `impedance` at `freq`, and the exact Zs they make.

    Both reactive parts stay moderate because a farad-sized coupling
    capacitor spoils the .noise solution by several tenths of a percent.
    The capacitor also blocks DC from the base.
    """
    omega = 2 * math.pi * freq
    if impedance.imag >= 0:
        capacitance = 10e-12
        inductance = (impedance.imag + 1 / (omega * capacitance)) / omega
    else:
        inductance = 1e-12
        capacitance = 1 / (omega * (omega * inductance - impedance.imag))
    exact = complex(impedance.real, omega * inductance - 1 / (omega * capacitance))
    return impedance.real, inductance, capacitance, exact


# ------------------------------------------------------------------------------
# npn13G2 bench
# ------------------------------------------------------------------------------

def npn_netlist(temp, nx):
    return "\n".join([f"npn13G2 Nx={nx} at {temp} C",
                      library("cornerHBT.lib", "hbt_typ"),
                      f".options temp={temp}",
                      f".param emitters={nx} vce={VCE}",
                      f".include {HERE / 'npn13g2.sp'}",
                      ""])


def noise_lines(tag, impedance, temp):
    resistance, inductance, capacitance, _ = source_elements(impedance)
    return [f"alter rsrc = {resistance:.9g}",
            f"alter lsrc = {inductance:.9g}",
            f"alter csrc = {capacitance:.9g}",
            f"alter @rsrc[dtemp] = {T0 - 273.15 - temp:.6g}",
            f"noise v(out) vsn lin 3 {F_NOISE - 1e9:.6g} {F_NOISE + 1e9:.6g}",
            "setplot previous",
            f"wrdata noise_{tag}.txt inoise_spectrum",
            "destroy all"]


def source_set(nx, jc_ma):
    """Source impedances that bracket the expected optimum."""
    center = 100.0 * (4 / nx) * (0.75 / jc_ma) ** 0.25
    return [center * shape for shape in SOURCE_SHAPE]


def control_header():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]


def bias_lines(tag, jc_ma, nx):
    return [f"alter vset dc = {jc_ma * nx * 1e-3:.9g}",
            "op",
            f"wrdata op_{tag}.txt v(es) v(cs) i(vbs) i(vcs) i(vca) i(vcb) i(vcn)",
            "ac dec 10 1e8 1e12",
            f"wrdata ac_{tag}.txt i(vba) i(vca) i(vbb) i(vcb)",
            f"ac lin 3 {F_NOISE - 1e9:.6g} {F_NOISE + 1e9:.6g}",
            f"wrdata rf_{tag}.txt i(vba) i(vca) i(vbb) i(vcb)",
            "destroy all"]


def npn_deck(temp, nx):
    lines = control_header()
    for point, jc_ma in enumerate(JC_MA):
        lines += bias_lines(point, jc_ma, nx)
        for source, impedance in enumerate(source_set(nx, jc_ma)):
            lines += noise_lines(f"{point}_{source}", impedance, temp)
    return npn_netlist(temp, nx) + "\n".join(lines + [".endc", ".end", ""])


def y_matrix(columns, row):
    """Y-parameters at one row from the two driven copies (1 V drive each)."""
    y11 = -columns["i(vba)"][row]
    y21 = -columns["i(vca)"][row]
    y12 = -columns["i(vbb)"][row]
    y22 = -columns["i(vcb)"][row]
    return y11, y12, y21, y22


def noise_point(folder, tag, impedances):
    admittances, factors = [], []
    for source, impedance in enumerate(impedances):
        _, _, _, exact = source_elements(impedance)
        columns = read_wrdata(folder / f"noise_{tag}_{source}.txt")
        freq = columns["frequency"].real
        if freq.size != 3 or abs(freq[1] - F_NOISE) > 1:
            raise CharError(f"{folder.name}: noise_{tag}_{source} is not centred on {F_NOISE:g} Hz")
        admittances.append(1 / exact)
        factors.append(noise_factor(columns["inoise_spectrum"][1].real, exact.real))
    try:
        return noise_parameters(admittances, factors)
    except MeasureError as error:
        raise CharError(str(error)) from None


def npn_point(folder, temp, nx, tag, jc_ma, impedances):
    op = read_wrdata(folder / f"op_{tag}.txt")
    ve, vc = op["v(es)"][0].real, op["v(cs)"][0].real
    ib, ic = -op["i(vbs)"][0].real, -op["i(vcs)"][0].real
    target = jc_ma * nx * 1e-3
    for copy in ("i(vcs)", "i(vca)", "i(vcb)", "i(vcn)"):
        if abs(op[copy][0].real / -target - 1) > 1e-4:
            raise CharError(f"{folder.name}: point {tag} is off its bias ({copy} {op[copy][0].real:g} A for {target:g} A)")
    if abs(vc - ve - VCE) > 1e-6:
        raise CharError(f"{folder.name}: point {tag} sits at VCE {vc - ve:g} V")

    sweep = read_wrdata(folder / f"ac_{tag}.txt")
    freq = sweep["frequency"].real
    y11, y12, y21, y22 = y_matrix(sweep, slice(None))
    at_gm = int(np.argmin(np.abs(freq - F_GM)))
    ft = transit_frequency(freq, y21 / y11)

    rf = read_wrdata(folder / f"rf_{tag}.txt")
    if abs(rf["frequency"][1].real - F_NOISE) > 1:
        raise CharError(f"{folder.name}: rf_{tag} is not centred on {F_NOISE:g} Hz")
    fmax = F_NOISE * math.sqrt(mason_u(*y_matrix(rf, 1)))

    fmin, rn, yopt, residual = noise_point(folder, tag, impedances)
    if residual > 1e-3:
        raise CharError(f"{folder.name}: noise fit at point {tag} is off by {residual:.2%}")
    zopt = 1 / yopt
    return {"temp_c": temp, "nx": nx, "ic_ma": ic * 1e3, "jc_ma_per_emitter": ic * 1e3 / nx,
            "vbe_v": -ve, "beta": ic / ib, "gm_ms": y21[at_gm].real * 1e3, "ft_ghz": ft / 1e9,
            "fmax_ghz": fmax / 1e9, "nfmin_db_60g": 10 * math.log10(fmin),
            "rs_opt_ohm": zopt.real, "xs_opt_ohm": zopt.imag, "rn_ohm": rn}


def npn_table(temp, nx):
    folder = run_deck(f"npn_nx{nx}_{temp_tag(temp)}", npn_deck(temp, nx))
    return [npn_point(folder, temp, nx, point, jc_ma, source_set(nx, jc_ma))
            for point, jc_ma in enumerate(JC_MA)]


# ------------------------------------------------------------------------------
# sg13_lv_nmos bench
# ------------------------------------------------------------------------------

def mos_geometry():
    """Junction areas and perimeters from the kit's own formulas for an even ng."""
    finger = MOS_W / MOS_FINGERS
    z1, z2 = 0.34e-6, 0.38e-6
    inner = (MOS_FINGERS - 2) / 2
    return {"source_area":      finger * (2 * z1 + inner * z2),
            "drain_area":       finger * z2 / 2 * MOS_FINGERS,
            "source_perimeter": 2 * (finger * (2 + inner) + 2 * z1 + inner * z2),
            "drain_perimeter":  (finger + z2) * MOS_FINGERS}


def mos_deck(temp):
    geometry = " ".join(f"{name}={value:.6g}" for name, value in mos_geometry().items())
    lines = [f"sg13_lv_nmos W={MOS_W * 1e6:g}u L={MOS_L * 1e6:g}u at {temp} C",
             library("cornerMOSlv.lib", "mos_tt"),
             f".options temp={temp}",
             f".param width={MOS_W:.6g} length={MOS_L:.6g} fingers={MOS_FINGERS} vds={VDS}",
             f".param {geometry}",
             f".include {HERE / 'sg13_lv_nmos.sp'}"]
    lines += control_header()
    for point, vgs in enumerate(VGS):
        lines += [f"alter vga dc = {vgs:.6g}",
                  f"alter vgb dc = {vgs:.6g}",
                  "op",
                  f"wrdata op_{point}.txt v(ga) i(vda) i(vdb)",
                  f"ac dec 10 {F_LOW:.6g} 1e12",
                  f"wrdata ac_{point}.txt i(vga) i(vda) i(vdb)",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def mos_point(folder, temp, point, vgs):
    op = read_wrdata(folder / f"op_{point}.txt")
    if abs(op["v(ga)"][0].real - vgs) > 1e-9:
        raise CharError(f"{folder.name}: point {point} is not at VGS {vgs:g} V")
    drain = -op["i(vda)"][0].real
    if drain <= 0:
        raise CharError(f"{folder.name}: no drain current at VGS {vgs:g} V")
    sweep = read_wrdata(folder / f"ac_{point}.txt")
    freq = sweep["frequency"].real
    if abs(freq[0] - F_LOW) > 1:
        raise CharError(f"{folder.name}: ac_{point} does not start at {F_LOW:g} Hz")
    y11, y21, y22 = -sweep["i(vga)"], -sweep["i(vda)"], -sweep["i(vdb)"]
    gm = y21[0].real
    ron = 1 / y22[0].real
    return {"temp_c": temp, "vgs_v": vgs, "id_ua": drain * 1e6, "id_per_w_ua_per_um": drain * 1e6 / (MOS_W * 1e6),
            "gm_over_id": gm / drain, "ft_ghz": transit_frequency(freq, y21 / y11) / 1e9,
            "ron_ohm": ron, "ron_times_w_ohm_um": ron * MOS_W * 1e6}


def mos_table(temp):
    folder = run_deck(f"nmos_{temp_tag(temp)}", mos_deck(temp))
    return [mos_point(folder, temp, point, vgs) for point, vgs in enumerate(VGS)]


# ------------------------------------------------------------------------------
# Noise fit against a grid of sources
# ------------------------------------------------------------------------------

def check_sources():
    fit = source_set(CHECK_NX, CHECK_JC)
    grid = [complex(r, x) for r in CHECK_RS for x in CHECK_XS]
    return fit, grid


def check_deck():
    fit, grid = check_sources()
    lines = control_header() + [f"alter vset dc = {CHECK_JC * CHECK_NX * 1e-3:.9g}", "op"]
    for source, impedance in enumerate(fit):
        lines += noise_lines(f"fit_{source}", impedance, CHECK_TEMP)
    for source, impedance in enumerate(grid):
        lines += noise_lines(f"grid_{source}", impedance, CHECK_TEMP)
    return npn_netlist(CHECK_TEMP, CHECK_NX) + "\n".join(lines + [".endc", ".end", ""])


def check_table():
    folder = run_deck("npn_noise_check", check_deck())
    fit, grid = check_sources()
    fmin, rn, yopt, residual = noise_point(folder, "fit", fit)
    zopt = 1 / yopt

    factors = []
    for source, impedance in enumerate(grid):
        density = read_wrdata(folder / f"noise_grid_{source}.txt")["inoise_spectrum"][1].real
        factors.append(noise_factor(density, impedance.real))
    factors = np.array(factors)
    best = int(np.argmin(factors))
    if grid[best].real in (CHECK_RS[0], CHECK_RS[-1]) or grid[best].imag in (CHECK_XS[0], CHECK_XS[-1]):
        raise CharError(f"noise check: grid minimum at {grid[best]:.1f} ohm lies on the edge of the grid")

    admittances = 1 / np.array(grid)
    model = fmin + rn / admittances.real * np.abs(admittances - yopt) ** 2
    model_error = float(np.max(np.abs(10 * np.log10(model / factors))))
    return [{"method": "fit", "points": len(fit), "nf_db_60g": 10 * math.log10(fmin),
             "rs_ohm": zopt.real, "xs_ohm": zopt.imag, "model_error_db": 10 * math.log10(1 + residual)},
            {"method": "grid", "points": len(grid), "nf_db_60g": 10 * math.log10(factors[best]),
             "rs_ohm": grid[best].real, "xs_ohm": grid[best].imag, "model_error_db": model_error}]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

FORMATS = {
    "temp_c":             "{:d}",
    "nx":                 "{:d}",
    "ic_ma":              "{:.5f}",
    "jc_ma_per_emitter":  "{:.5f}",
    "vbe_v":              "{:.6f}",
    "beta":               "{:.1f}",
    "gm_ms":              "{:.3f}",
    "ft_ghz":             "{:.5g}",
    "fmax_ghz":           "{:.5g}",
    "nfmin_db_60g":       "{:.3f}",
    "rs_opt_ohm":         "{:.2f}",
    "xs_opt_ohm":         "{:.2f}",
    "rn_ohm":             "{:.2f}",
    "vgs_v":              "{:.3f}",
    "id_ua":              "{:.6g}",
    "id_per_w_ua_per_um": "{:.6g}",
    "gm_over_id":         "{:.3f}",
    "ron_ohm":            "{:.6g}",
    "ron_times_w_ohm_um": "{:.6g}",
    "method":             "{}",
    "points":             "{:d}",
    "nf_db_60g":          "{:.3f}",
    "rs_ohm":             "{:.2f}",
    "xs_ohm":             "{:.2f}",
    "model_error_db":     "{:.2e}",
}


def temp_tag(temp):
    return f"m{-temp}c" if temp < 0 else f"{temp}c"


def write_csv(path, corner, columns, rows):
    lines = [f"# generated by {COMMAND} from the IHP SG13G2 kit models, corner {corner}, do not edit",
             ",".join(columns)]
    for row in rows:
        lines.append(",".join(FORMATS[name].format(row[name]) for name in columns))
    path.write_text("\n".join(lines) + "\n")


def summary(npn_rows, mos_rows):
    print(f"{'temp_c':>6} {'nx':>3} {'jc_peak_ft':>10} {'ft_peak':>8} {'jc_least_nf':>11} {'nfmin':>6} {'nfmin_3ma':>9}")
    for temp in TEMPERATURES:
        for nx in NX:
            rows = [row for row in npn_rows if row["temp_c"] == temp and row["nx"] == nx]
            peak = max(rows, key=lambda row: row["ft_ghz"])
            quiet = min(rows, key=lambda row: row["nfmin_db_60g"])
            at_3ma = [row["nfmin_db_60g"] for row in rows if abs(row["ic_ma"] - 3.0) < 1e-3]
            nf_3ma = f"{at_3ma[0]:9.2f}" if at_3ma else f"{'-':>9}"
            print(f"{temp:6d} {nx:3d} {peak['jc_ma_per_emitter']:10.2f} {peak['ft_ghz']:8.1f} "
                  f"{quiet['jc_ma_per_emitter']:11.2f} {quiet['nfmin_db_60g']:6.2f} {nf_3ma}")

    print(f"{'temp_c':>6} {'vgs_v':>6} {'id_ua':>8} {'gm_over_id':>10} {'ft_ghz':>7} {'ron_ohm':>9}")
    for row in mos_rows:
        if any(abs(row["vgs_v"] - vgs) < 1e-6 for vgs in SUMMARY_VGS):
            print(f"{row['temp_c']:6d} {row['vgs_v']:6.2f} {row['id_ua']:8.1f} {row['gm_over_id']:10.2f} "
                  f"{row['ft_ghz']:7.1f} {row['ron_ohm']:9.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise.py", description="Write the npn13G2 and sg13_lv_nmos tables.")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the CSV tables")
    args = parser.parse_args(argv)

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        check = pool.submit(check_table)
        npn = [pool.submit(npn_table, temp, nx) for temp in TEMPERATURES for nx in NX]
        mos = [pool.submit(mos_table, temp) for temp in TEMPERATURES]
        npn_rows = [row for job in npn for row in job.result()]
        mos_rows = [row for job in mos for row in job.result()]
        check_rows = check.result()

    args.out.mkdir(parents=True, exist_ok=True)
    write_csv(args.out / "npn13g2.csv", "hbt_typ", NPN_COLUMNS, npn_rows)
    write_csv(args.out / "sg13_lv_nmos.csv", "mos_tt", MOS_COLUMNS, mos_rows)
    write_csv(args.out / "npn13g2_noise_check.csv", "hbt_typ", CHECK_COLUMNS, check_rows)
    summary(npn_rows, mos_rows)
    print(f"tables written to {args.out} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CharError as error:
        sys.stderr.write(f"characterise.py: {error}\n")
        sys.exit(1)
