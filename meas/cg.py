# ==============================================================================
# cg.py: conversion gain from IF transients
# ==============================================================================
import sys

from meas.command import Parser, emit, run, tone_arguments
from meas.tone import file_gain_db
from meas.worst import numbered


def main(argv=None):
    parser = Parser(prog="meas.cg", description="Power gain from the RF input to the IF tone in each transient.")
    tone_arguments(parser)
    parser.add_argument("--prf-dbm", type=float, required=True, help="available RF input power in dBm")
    parser.add_argument("files", nargs="+", metavar="FILE")
    args = parser.parse_args(argv)

    gains = [file_gain_db(path, args.column, args.freq, args.start, args.stop, args.load, args.prf_dbm)
             for path in args.files]
    emit(numbered(args.name, gains, "min"))


if __name__ == "__main__":
    sys.exit(run("meas.cg", main))
