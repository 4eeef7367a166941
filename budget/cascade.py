#!/usr/bin/env python3
# ==============================================================================
# cascade.py: chain budget and measured receiver NF estimate
# ==============================================================================
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_TABLE = Path(__file__).with_name("blocks.toml")
CORNERS       = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BLOCK_KEYS    = {"name", "about"}
TARGET_KEYS   = {"gain_db", "nf_db", "ip1db_dbm"}
REQUIRED_KEYS = {"gain_db", "nf_db"}

# measured estimate
T0          = 290.0
IF_LOAD_OHM = 50.0
IF_GHZ      = 5.8
IMAGE_GHZ   = 48.4
FIGURES     = {
    "lna_sp":        ("s21_60_db",),
    "lna_noise":     ("nf_db",),
    "down_cg":       ("cg_db",),
    "down_zif":      ("zpar_re_ohm", "zpar_im_ohm"),
    "ifbuf_noise":   ("zin_re_ohm", "zin_im_ohm", "gain_db", "nfmin_db", "rn_ohm", "zopt_re_ohm", "zopt_im_ohm"),
    "lna_image":     ("gain_image_db", "nf_image_db"),
    "down_cg_image": ("cg_db",),
}
PLAN_GROUPS = {"lna": ("lna1", "lna2"), "mixer": ("mixer",), "ifbuf": ("ifbuf",)}
NETLISTS    = {"lna": "extracted", "mixer": "schematic", "ifbuf": "schematic"}
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TEMP_LINE   = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class BudgetError(Exception):
    """A block table or measured figure that cannot be used in the budget."""


@dataclass
class Target:
    gain_db: float
    nf_db: float
    ip1db_dbm: float | None = None


@dataclass
class Block:
    name: str
    about: str
    targets: dict


@dataclass
class Cascade:
    gain_db: float
    nf_db: float
    ip1db_dbm: float | None
    left_out: list


@dataclass
class Measured:
    lna_gain_db: float
    lna_nf_db: float
    down_gain_db: float
    z_parallel: complex
    z_buffer: complex
    buffer_voltage_gain_db: float
    buffer_nfmin_db: float
    buffer_rn_ohm: float
    buffer_zopt: complex
    kelvin: float
    lna_image_gain_db: float
    lna_image_nf_db: float
    down_image_gain_db: float


@dataclass
class Estimate:
    stages: dict
    z_source: complex
    loss_db: float
    gain_db: float
    signal_nf_db: float
    image_factor: float
    nf_db: float


# ------------------------------------------------------------------------------
# Friis, gain and compression
# ------------------------------------------------------------------------------

def noise_factor(stages):
    """Friis noise factor of (gain_db, nf_db) stages in signal order.

    The gain of the last stage does not enter and may be None.
    """
    if not stages:
        raise BudgetError("no stages to cascade")
    total, gain = 0.0, 1.0
    for index, (gain_db, nf_db) in enumerate(stages):
        factor = 10 ** (nf_db / 10)
        total += factor if index == 0 else (factor - 1) / gain
        if index < len(stages) - 1:
            gain *= 10 ** (gain_db / 10)
    return total


def input_p1db_dbm(stages):
    """Input P1dB of (name, gain_db, ip1db_dbm) stages, and the names left out.

    1/P = 1/P1 + G1/P2 + G1 G2/P3 ... in mW. A stage without a P1dB adds
    nothing to the sum, but its gain still counts for the stages after it.
    """
    total, gain, left_out = 0.0, 1.0, []
    for name, gain_db, ip1db_dbm in stages:
        if ip1db_dbm is None:
            left_out.append(name)
        else:
            total += gain / 10 ** (ip1db_dbm / 10)
        gain *= 10 ** (gain_db / 10)
    if total == 0:
        return None, left_out
    return 10 * math.log10(1 / total), left_out


def cascade(blocks, corner):
    """Cascade of blocks at one corner."""
    targets = [block.targets[corner] for block in blocks]
    gain_db = sum(target.gain_db for target in targets)
    factor = noise_factor([(target.gain_db, target.nf_db) for target in targets])
    p1db, left_out = input_p1db_dbm([(block.name, target.gain_db, target.ip1db_dbm)
                                     for block, target in zip(blocks, targets)])
    return Cascade(gain_db, 10 * math.log10(factor), p1db, left_out)


# ------------------------------------------------------------------------------
# Estimate from measured blocks
# ------------------------------------------------------------------------------

def db(ratio):
    return 10 * math.log10(ratio)


def source_impedance(z_parallel, z_load):
    """Source impedance of a node whose impedance with z_load attached is z_parallel."""
    if z_parallel == 0 or z_load == 0:
        raise BudgetError("an impedance of 0 ohm leaves the source undefined")
    admittance = 1 / z_parallel - 1 / z_load
    if admittance == 0:
        raise BudgetError(f"{z_parallel:.4g} ohm leaves no source beside the load {z_load:.4g} ohm")
    z_source = 1 / admittance
    if z_source.real <= 0:
        raise BudgetError(f"source impedance {z_source:.4g} ohm is not passive")
    return z_source


def transducer_gain(z_source, z_in, voltage_gain_db, load_ohm):
    """Power into load_ohm over the power available from z_source.

    The voltage gain runs from the amplifier's input node to the load, so it
    does not depend on the source.
    """
    divider = abs(z_in / (z_source + z_in)) ** 2
    return 4 * z_source.real * divider * 10 ** (voltage_gain_db / 10) / load_ohm


def passive_noise_factor(loss, kelvin):
    """Noise factor of a passive loss at a physical temperature, referred to T0."""
    return 1 + (loss - 1) * kelvin / T0


def noise_factor_at(fmin, rn_ohm, y_opt, y_source):
    return fmin + rn_ohm / y_source.real * abs(y_source - y_opt) ** 2


# Image band
# Single sideband: F = F_friis + (G_img F_img - T / T0) (G_down,img / G_down) / G_lna.
# The mixer's passive noise factor already holds its image port at its own
# temperature T, so only the LNA's image noise above that is added.

def image_noise_factor(measured):
    """Noise factor that the image band adds, referred to the signal input."""
    lna_output = 10 ** ((measured.lna_image_gain_db + measured.lna_image_nf_db) / 10)
    image_over_signal = 10 ** ((measured.down_image_gain_db - measured.down_gain_db) / 10)
    return (lna_output - measured.kelvin / T0) * image_over_signal / 10 ** (measured.lna_gain_db / 10)


def estimate(measured):
    """LNA, mixer and buffer stages and the receiver they cascade to.

    The mixer's available gain is the downconverter's gain less the buffer's
    transducer gain from the mixer's IF source impedance. Friis needs the
    available gain, because the buffer's noise factor is referred to the
    power that source makes available.
    """
    if measured.buffer_zopt == 0:
        raise BudgetError("buffer's optimum source impedance is 0 ohm")
    z_source = source_impedance(measured.z_parallel, measured.z_buffer)
    buffer_gain = transducer_gain(z_source, measured.z_buffer, measured.buffer_voltage_gain_db, IF_LOAD_OHM)
    loss = buffer_gain / 10 ** (measured.down_gain_db / 10)
    if loss <= 1:
        raise BudgetError(f"mixer reads {db(1 / loss):.2f} dB of available gain, which a resistive mixer "
                          "cannot have (check the buffer's gain and the downconverter's)")

    mixer_factor = passive_noise_factor(loss, measured.kelvin)
    buffer_factor = noise_factor_at(10 ** (measured.buffer_nfmin_db / 10), measured.buffer_rn_ohm,
                                    1 / measured.buffer_zopt, 1 / z_source)
    stages = {"lna":   (measured.lna_gain_db, measured.lna_nf_db),
              "mixer": (-db(loss), db(mixer_factor)),
              "ifbuf": (db(buffer_gain), db(buffer_factor))}
    factor = noise_factor(list(stages.values()))
    image = image_noise_factor(measured)
    gain_db = sum(gain for gain, _ in stages.values())
    return Estimate(stages, z_source, db(loss), gain_db, db(factor), image, db(factor + image))


# ------------------------------------------------------------------------------
# Block table
# ------------------------------------------------------------------------------

def as_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{where} = {value!r} is not a number")
    return float(value)


def parse_target(entry, where):
    if not isinstance(entry, dict):
        raise BudgetError(f"{where} is not a table of targets")
    unknown = set(entry) - TARGET_KEYS
    if unknown:
        raise BudgetError(f"{where} has unknown key {sorted(unknown)[0]} (known: {', '.join(sorted(TARGET_KEYS))})")
    missing = REQUIRED_KEYS - set(entry)
    if missing:
        raise BudgetError(f"{where} has no {sorted(missing)[0]}")
    values = {key: as_number(entry[key], f"{where}.{key}") for key in entry}
    return Target(values["gain_db"], values["nf_db"], values.get("ip1db_dbm"))


def parse_table(data):
    """Blocks in signal order from a parsed TOML table, and the corners."""
    unknown = set(data) - {"block"}
    if unknown:
        raise BudgetError(f"unknown top-level key {sorted(unknown)[0]} (a table holds only [[block]] entries)")
    entries = data.get("block")
    if not entries:
        raise BudgetError("table holds no [[block]] entries")
    if not isinstance(entries, list):
        raise BudgetError("block must be an array of tables, written [[block]]")

    blocks = []
    for index, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict):
            raise BudgetError(f"block {index} is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise BudgetError(f"block {index} has no name")
        where = f"block {name}"
        unknown = set(entry) - BLOCK_KEYS - set(CORNERS)
        if unknown:
            raise BudgetError(f"{where} has unknown key {sorted(unknown)[0]} (corners: {', '.join(CORNERS)})")
        about = entry.get("about", name)
        if not isinstance(about, str):
            raise BudgetError(f"{where}.about is not text")
        targets = {corner: parse_target(entry[corner], f"{where}.{corner}") for corner in CORNERS if corner in entry}
        if not targets:
            raise BudgetError(f"{where} gives no corner ({', '.join(CORNERS)})")
        blocks.append(Block(name, about, targets))

    names = [block.name for block in blocks]
    for name in names:
        if names.count(name) > 1:
            raise BudgetError(f"block {name} appears twice")
    corners = [corner for corner in CORNERS if any(corner in block.targets for block in blocks)]
    for block in blocks:
        for corner in corners:
            if corner not in block.targets:
                raise BudgetError(f"block {block.name} has no {corner} targets, which other blocks give")
    return blocks, corners


def load_table(path):
    try:
        with open(path, "rb") as table:
            data = tomllib.load(table)
    except OSError as error:
        raise BudgetError(f"cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"not valid TOML ({error})") from None
    return parse_table(data)


# ------------------------------------------------------------------------------
# Measured figures
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"{path}: cannot read ({error.strerror})") from None


def printed_figures(path, names):
    """Figures printed as `name = number` in one run's post.log."""
    printed = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))

    values = {}
    for name in names:
        texts = printed.get(name)
        if not texts:
            raise BudgetError(f"{path}: no {name} printed")
        if len(set(texts)) > 1:
            raise BudgetError(f"{path}: {name} printed twice with different values")
        try:
            value = float(texts[0])
        except ValueError:
            raise BudgetError(f"{path}: {name} = {texts[0]} is not a number") from None
        values[name] = as_number(value, f"{path}: {name}")
    return values


def run_kelvin(path):
    match = TEMP_LINE.search(read_text(path))
    if not match:
        raise BudgetError(f"{path}: no .temp line")
    return as_number(float(match.group(1)), f"{path}: .temp") + 273.15


def load_measured(folder, corner):
    """Block figures of one corner from a `signoff sim --out` folder."""
    runs = Path(folder) / "spec"
    figures = {bench: printed_figures(runs / bench / corner / "post.log", names) for bench, names in FIGURES.items()}
    zif, buffer, image = figures["down_zif"], figures["ifbuf_noise"], figures["lna_image"]
    return Measured(lna_gain_db=figures["lna_sp"]["s21_60_db"],
                    lna_nf_db=figures["lna_noise"]["nf_db"],
                    down_gain_db=figures["down_cg"]["cg_db"],
                    z_parallel=complex(zif["zpar_re_ohm"], zif["zpar_im_ohm"]),
                    z_buffer=complex(buffer["zin_re_ohm"], buffer["zin_im_ohm"]),
                    buffer_voltage_gain_db=buffer["gain_db"],
                    buffer_nfmin_db=buffer["nfmin_db"],
                    buffer_rn_ohm=buffer["rn_ohm"],
                    buffer_zopt=complex(buffer["zopt_re_ohm"], buffer["zopt_im_ohm"]),
                    kelvin=run_kelvin(runs / "down_cg" / corner / "run.sp"),
                    lna_image_gain_db=image["gain_image_db"],
                    lna_image_nf_db=image["nf_image_db"],
                    down_image_gain_db=figures["down_cg_image"]["cg_db"])


def plan_groups(blocks, corner):
    """Plan cascade of the blocks that each measured stage stands for."""
    names = [block.name for block in blocks]
    plan = {}
    for stage, group in PLAN_GROUPS.items():
        missing = [name for name in group if name not in names]
        if missing:
            raise BudgetError(f"the measured estimate needs block {missing[0]}, which the table lacks")
        plan[stage] = cascade([block for block in blocks if block.name in group], corner)
    return plan


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def dbm(value):
    return "-" if value is None else f"{value:.1f}"


def estimate_lines(blocks, corner, result):
    plan = plan_groups(blocks, corner)
    whole = cascade(blocks, corner)
    lines = ["", "  Estimate from measured blocks",
             f"  {'stage':<8} {'netlist':<10} {'gain_db':>8} {'nf_db':>6}    {'plan gain_db':>13} {'plan nf_db':>11}"]
    for stage, (gain_db, nf_db) in result.stages.items():
        lines.append(f"  {stage:<8} {NETLISTS[stage]:<10} {gain_db:>8.2f} {nf_db:>6.2f}    "
                     f"{plan[stage].gain_db:>13.1f} {plan[stage].nf_db:>11.1f}")
    lines.append(f"  {'receiver':<8} {'':<10} {result.gain_db:>8.2f} {result.nf_db:>6.2f}    "
                 f"{whole.gain_db:>13.1f} {whole.nf_db:>11.1f}")
    z_source = result.z_source
    lines += ["",
              f"  Receiver NF estimate {result.nf_db:.2f} dB at {corner} (single sideband, image noise counted), "
              f"against the plan's {whole.nf_db:.1f} dB.",
              f"  Image band at {IMAGE_GHZ:g} GHz adds {result.image_factor:.3f} to the noise factor, "
              f"{result.nf_db - result.signal_nf_db:.2f} dB over {result.signal_nf_db:.2f} dB.",
              f"  Mixer IF source impedance {z_source.real:.1f} {'+' if z_source.imag >= 0 else '-'} "
              f"j{abs(z_source.imag):.1f} ohm at {IF_GHZ:g} GHz, available loss {result.loss_db:.2f} dB."]
    return lines


def report(blocks, corners, source, measured=None, runs=None):
    lines = [f"Cascade budget from {source}", ""]
    for section, corner in enumerate(corners, start=1):
        lines += [f"{section}. Corner {corner}", ""]
        lines.append(f"  {'':<33} {'block target':^26}    {'cascade to this block':^26}")
        lines.append(f"  {'block':<8} {'about':<24} {'gain_db':>8} {'nf_db':>6} {'ip1db_dbm':>10}"
                     f"    {'gain_db':>8} {'nf_db':>6} {'ip1db_dbm':>10}")
        for count, block in enumerate(blocks, start=1):
            target = block.targets[corner]
            upto = cascade(blocks[:count], corner)
            lines.append(f"  {block.name:<8} {block.about:<24} {target.gain_db:>8.1f} {target.nf_db:>6.1f} "
                         f"{dbm(target.ip1db_dbm):>10}    {upto.gain_db:>8.1f} {upto.nf_db:>6.1f} "
                         f"{dbm(upto.ip1db_dbm):>10}")

        whole = cascade(blocks, corner)
        summary = f"  Receiver gain {whole.gain_db:.1f} dB, NF {whole.nf_db:.1f} dB (estimate)"
        if whole.ip1db_dbm is None:
            lines += ["", summary + ".",
                      f"  No block gives ip1db_dbm at {corner}, so no input P1dB is computed there."]
        else:
            lines += ["", summary + f", input P1dB {whole.ip1db_dbm:.1f} dBm."]
            if whole.left_out:
                lines.append(f"  Input P1dB leaves out {', '.join(whole.left_out)}, "
                             f"which give no ip1db_dbm at {corner}.")
        if measured is not None:
            lines += estimate_lines(blocks, corner, measured[corner])
        lines.append("")

    lines.append("The receiver NF is an estimate. It follows from block noise figures by Friis,")
    lines.append("because ngspice has no periodic noise analysis of the mixer.")
    if measured is not None:
        lines += ["",
                  f"The measured figures come from the runs in {runs}.",
                  "The measured estimate is single sideband and counts the noise that the mixer",
                  f"converts from the image band at {IMAGE_GHZ:g} GHz, because no filter rejects it ahead of",
                  "the mixer. It takes the LNA's gain as |S21| into 50 ohm and the mixer's noise factor",
                  "as 1 + (L - 1) T / 290 K, with L its available conversion loss and T the corner's",
                  "temperature. The mixer and buffer are schematics, the LNA cores extracted."]
    return "\n".join(line.rstrip() for line in lines)


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors take one line on stderr."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = Parser(prog="cascade.py", description="Cascade budget of the block targets, and the receiver NF "
                                                   "estimate from measured blocks.")
    parser.add_argument("table", nargs="?", type=Path, default=DEFAULT_TABLE, metavar="TABLE")
    parser.add_argument("--measured", type=Path, metavar="DIR",
                        help="signoff sim --out folder of " + ", ".join(FIGURES) + " at every corner of the table")
    args = parser.parse_args(argv)

    try:
        blocks, corners = load_table(args.table)
    except BudgetError as error:
        sys.stderr.write(f"cascade.py: {args.table}: {error}\n")
        return 1

    measured = None
    if args.measured is not None:
        try:
            for corner in corners:
                plan_groups(blocks, corner)
        except BudgetError as error:
            sys.stderr.write(f"cascade.py: {args.table}: {error}\n")
            return 1
        measured = {}
        for corner in corners:
            try:
                measured[corner] = estimate(load_measured(args.measured, corner))
            except BudgetError as error:
                sys.stderr.write(f"cascade.py: {corner}: {error}\n")
                return 1
    print(report(blocks, corners, args.table, measured, args.measured))
    return 0


if __name__ == "__main__":
    sys.exit(main())
