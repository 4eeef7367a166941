#!/usr/bin/env python3
# ==============================================================================
# cascade.py: gain, noise and compression budget of the chain
# ==============================================================================
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_TABLE = Path(__file__).with_name("blocks.toml")
CORNERS       = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BLOCK_KEYS    = {"name", "about"}
TARGET_KEYS   = {"gain_db", "nf_db", "ip1db_dbm"}
REQUIRED_KEYS = {"gain_db", "nf_db"}


class BudgetError(Exception):
    """A block table that cannot be read as a budget."""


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
# Report
# ------------------------------------------------------------------------------

def dbm(value):
    return "-" if value is None else f"{value:.1f}"


def report(blocks, corners, source):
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
        lines.append("")

    lines.append("The receiver NF is an estimate. It follows from block noise figures by Friis,")
    lines.append("because ngspice has no periodic noise analysis of the mixer.")
    return "\n".join(line.rstrip() for line in lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        sys.stderr.write("usage: cascade.py [TABLE]\n")
        return 2
    path = Path(argv[0]) if argv else DEFAULT_TABLE
    try:
        blocks, corners = load_table(path)
    except BudgetError as error:
        sys.stderr.write(f"cascade.py: {path}: {error}\n")
        return 1
    print(report(blocks, corners, path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
