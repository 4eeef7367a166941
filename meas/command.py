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


def tone_arguments(parser):
    parser.add_argument("--column", required=True, help="IF voltage across the load, e.g. v(if_out)")
    parser.add_argument("--freq", type=float, required=True, help="IF tone frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--stop", type=float, required=True, help="window stop in s")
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
