# ==============================================================================
# worst.py: worst of several figures, and figures from a log
# ==============================================================================
import math
import re
import sys

from meas import MeasureError
from meas.command import Parser, emit, run

VALUE_LINE  = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")
FAILED_LINE = re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*\bfailed\b", re.IGNORECASE)


def pick(figures, mode):
    """The (key, value) pair with the least (min) or largest (max) value."""
    figures = list(figures)
    if not figures:
        raise MeasureError("no figures to choose from")
    for key, value in figures:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{key} is not a finite number ({value})")
    if mode == "min":
        return min(figures, key=lambda figure: figure[1])
    if mode == "max":
        return max(figures, key=lambda figure: figure[1])
    raise ValueError(f"mode {mode!r} is neither min nor max")


def numbered(name, values, mode):
    """Per-file figures NAME_1, NAME_2 ... followed by NAME for the worst."""
    figures = [(f"{name}_{index}", value) for index, value in enumerate(values, start=1)]
    if len(figures) == 1:
        return [(name, figures[0][1])]
    return figures + [(name, pick(figures, mode)[1])]


# ------------------------------------------------------------------------------
# Log figures
# ------------------------------------------------------------------------------

def read_log(path):
    """Last text printed under each key of an ngspice log, keys in lower case.

    A `meas ... KEY ... failed!` line after a value marks the key failed,
    because ngspice keeps the old value of a measure that failed.
    """
    try:
        with open(path, errors="replace") as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    last = {}
    for line in lines:
        failed = FAILED_LINE.match(line)
        if failed:
            last[failed.group(1).lower()] = "failed"
            continue
        value = VALUE_LINE.match(line)
        if value:
            last[value.group(1).lower()] = value.group(2)
    return last


def log_figure(values, key, path):
    text = values.get(key.lower())
    if text is None:
        raise MeasureError(f"{path}: no value printed under {key}")
    if text.lower().startswith("failed"):
        raise MeasureError(f"{path}: {key} failed")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: {key} = {text} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {key} = {text} is not finite")
    return value


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="meas.worst", description="Least or largest of figures printed in an ngspice log.")
    parser.add_argument("--log", required=True)
    parser.add_argument("--name", required=True)
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--min", dest="mode", action="store_const", const="min")
    mode.add_argument("--max", dest="mode", action="store_const", const="max")
    parser.add_argument("keys", nargs="+", metavar="KEY")
    args = parser.parse_args(argv)

    values = read_log(args.log)
    figures = [(key, log_figure(values, key, args.log)) for key in args.keys]
    emit([(args.name, pick(figures, args.mode)[1])])


if __name__ == "__main__":
    sys.exit(run("meas.worst", main))
