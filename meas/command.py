# ==============================================================================
# command.py: argument parsing, figure output and exit codes
# ==============================================================================
import argparse
import math
import sys

from meas import MeasureError


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors take one line on stderr."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def tone_arguments(parser, per_file=False):
    """Tone and window options; with per_file, a window may be given for each file."""
    times = dict(type=float, required=True, nargs="+" if per_file else None)
    parser.add_argument("--column", required=True, help="IF voltage across the load, e.g. v(if_out)")
    parser.add_argument("--freq", type=float, required=True, help="IF tone frequency in Hz")
    parser.add_argument("--start", **times, help="start in s of the window the figure is read from")
    parser.add_argument("--stop", **times, help="window stop in s")
    parser.add_argument("--earliest", **times,
                        help="start in s of the reference window of the same length, once the networks have settled")
    parser.add_argument("--bias", nargs="+", required=True, metavar="COLUMN",
                        help="bias vectors whose drift gives the slowest time constant, e.g. i(vdd)")
    parser.add_argument("--load", type=float, required=True, help="load resistance in ohm")
    parser.add_argument("--name", required=True, help="figure name")


def figure_line(name, value):
    """Format one figure as `name = number`, refusing anything not finite."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number ({value})")
    return f"{name} = {value:.6g}"


def emit(figures):
    """Print (name, value) pairs once every one of them is known to be good."""
    lines = [figure_line(name, value) for name, value in figures]
    print("\n".join(lines))


def run(program, main, argv=None):
    """Run main(argv) and turn a failed measurement into exit code 1."""
    try:
        main(argv)
    except MeasureError as error:
        sys.stderr.write(f"{program}: {error}\n")
        return 1
    except OSError as error:
        sys.stderr.write(f"{program}: {error.filename or ''}: {error.strerror or error}\n")
        return 1
    return 0


def each_file(name, values, count):
    """One value for each of count files, from one value or from count of them."""
    if len(values) == 1:
        return values * count
    if len(values) != count:
        raise MeasureError(f"{len(values)} values of --{name} for {count} files")
    return values
