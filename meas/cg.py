# ==============================================================================
# cg.py: conversion gain from IF transients
# ==============================================================================
import sys

from meas.command import Parser, emit, run, tone_arguments
from meas.settle import file_settled_gain, settle_figures
from meas.worst import numbered


def main(argv=None):
    parser = Parser(prog="meas.cg", description="Power gain from the RF input to the IF tone in each transient, read once settled.")
    tone_arguments(parser)
    parser.add_argument("--prf-dbm", type=float, required=True, help="available RF input power in dBm")
    parser.add_argument("files", nargs="+", metavar="FILE")
    args = parser.parse_args(argv)

    reads = [file_settled_gain(path, args.column, args.bias, args.freq, args.start, args.stop, args.earliest,
                               args.load, args.prf_dbm)
             for path in args.files]
    emit(numbered(args.name, [gain for gain, _, _ in reads], "min") + settle_figures(reads))


if __name__ == "__main__":
    sys.exit(run("meas.cg", main))
