# ==============================================================================
# nf.py: noise figure from input-referred noise density
# ==============================================================================
import math
import sys

import numpy as np

from meas import MeasureError, wrdata
from meas.command import Parser, emit, run

BOLTZMANN = 1.380649e-23
T0        = 290.0


def noise_figure_db(freq, density, at, source_ohm):
    """NF at frequency `at` from input-referred noise in V/sqrt(Hz).

    The density must come from a .noise run whose input is a voltage source
    in series with the source resistor, that resistor alone being at T0.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if source_ohm <= 0:
        raise MeasureError(f"source resistance {source_ohm:g} ohm is not positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise strictly")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"sweep covers {freq[0]:g} to {freq[-1]:g} Hz, not {at:g} Hz")

    power = np.interp(at, freq, density**2)
    factor = power / (4 * BOLTZMANN * T0 * source_ohm)
    if factor <= 0:
        raise MeasureError("input-referred noise is zero")
    figure = 10 * math.log10(factor)

    # a two-port with its source at T0 cannot read below 0 dB
    if figure < -0.01:
        raise MeasureError(f"NF of {figure:.3g} dB is below 0 dB: check that the source resistor is noisy and at "
                           f"{T0:g} K, that the input is a voltage source and that sqrnoise is not set")
    return figure


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="meas.nf", description="Noise figure referred to 290 K from a .noise run.")
    parser.add_argument("--column", default="inoise_spectrum")
    parser.add_argument("--freq", type=float, required=True, help="frequency in Hz")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("file", metavar="FILE")
    args = parser.parse_args(argv)

    table = wrdata.read(args.file)
    table.check_scale("frequency")
    density = table.real(args.column)
    try:
        figure = noise_figure_db(table.scale, density, args.freq, args.rs)
    except MeasureError as error:
        raise MeasureError(f"{args.file}: {error}") from None
    emit([("nf_db", figure)])


if __name__ == "__main__":
    sys.exit(run("meas.nf", main))
