# ==============================================================================
# p1db.py: input 1 dB compression point from a power sweep
# ==============================================================================
import sys

from meas import MeasureError
from meas.command import Parser, each_file, emit, run, tone_arguments
from meas.settle import file_settled_gain, settle_figures


def compression_point(powers, gains, drop=1.0):
    """Input power at which the gain has fallen drop dB below the gain at the
    lowest power, linear in dB between the two powers that bracket it."""
    if len(powers) != len(gains):
        raise MeasureError(f"{len(powers)} powers for {len(gains)} gains")
    if len(powers) < 2:
        raise MeasureError("a compression point needs at least two input powers")
    if len(set(powers)) != len(powers):
        raise MeasureError("input powers repeat")

    sweep = sorted(zip(powers, gains))
    reference = sweep[0][1]
    below, fall_below = sweep[0][0], 0.0
    for power, gain in sweep[1:]:
        fall = reference - gain
        if fall >= drop:
            return below + (drop - fall_below) * (power - below) / (fall - fall_below)
        below, fall_below = power, fall
    raise MeasureError(f"gain never falls {drop:g} dB below its value at {sweep[0][0]:g} dBm "
                       f"within the sweep (largest fall {max(reference - gain for _, gain in sweep):.3f} dB)")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="meas.p1db", description="Input 1 dB compression point from one settled transient per input power.")
    tone_arguments(parser, per_file=True)
    parser.add_argument("--prf-dbm", type=float, nargs="+", required=True, metavar="P",
                        help="available RF input power in dBm of each file, in file order")
    parser.add_argument("files", nargs="+", metavar="FILE")
    args = parser.parse_args(argv)

    if len(args.prf_dbm) != len(args.files):
        raise MeasureError(f"{len(args.prf_dbm)} input powers for {len(args.files)} files")
    count = len(args.files)
    windows = zip(each_file("start", args.start, count), each_file("stop", args.stop, count),
                  each_file("earliest", args.earliest, count))
    reads = [file_settled_gain(path, args.column, args.bias, args.freq, start, stop, earliest, args.load, power)
             for path, power, (start, stop, earliest) in zip(args.files, args.prf_dbm, windows)]
    gains = [gain for gain, _, _ in reads]
    point = compression_point(args.prf_dbm, gains)
    emit([(f"gain_{index}", gain) for index, gain in enumerate(gains, start=1)] + [(args.name, point)]
         + settle_figures(reads))


if __name__ == "__main__":
    sys.exit(run("meas.p1db", main))
