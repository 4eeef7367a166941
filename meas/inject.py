# ==============================================================================
# inject.py: node impedance from an injected test current
# ==============================================================================
import sys

from meas import MeasureError
from meas.command import Parser, emit, run
from meas.tone import phasor, transient


def impedance(time, voltage, freq, start, stop, current):
    """Impedance to ground at a node fed by `i 0 node sin(0 current freq)`.

    The sine's phasor is -j times its amplitude, and the node voltage is
    referred to it, so an inductive node reads a positive reactance.
    """
    if current <= 0:
        raise MeasureError(f"test current of {current:g} A is not positive")
    response = phasor(time, voltage, freq, start, stop)
    if response == 0:
        raise MeasureError(f"no response at {freq:g} Hz")
    return response / (-1j * current)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="meas.inject", description="Impedance at a node from a sine test current into it.")
    parser.add_argument("--column", required=True, help="node voltage, e.g. v(xdown.buf_in)")
    parser.add_argument("--freq", type=float, required=True, help="test current frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--stop", type=float, required=True, help="window stop in s")
    parser.add_argument("--current", type=float, required=True, help="test current amplitude in A")
    parser.add_argument("--name", required=True, help="figure prefix")
    parser.add_argument("file", metavar="FILE")
    args = parser.parse_args(argv)

    table = transient(args.file)
    voltage = table.real(args.column)
    try:
        value = impedance(table.scale, voltage, args.freq, args.start, args.stop, args.current)
    except MeasureError as error:
        raise MeasureError(f"{args.file}: {error}") from None
    emit([(f"{args.name}_re_ohm", value.real), (f"{args.name}_im_ohm", value.imag)])


if __name__ == "__main__":
    sys.exit(run("meas.inject", main))
