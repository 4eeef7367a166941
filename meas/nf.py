# ==============================================================================
# nf.py: noise figure and gain from a .noise run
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


def transducer_gain_db(freq, input_density, output_density, at, source_ohm, load_ohm):
    """Transducer gain at frequency `at` from one .noise run's two densities.

    Output over input noise is |v(out) / v(source)|, so the power into
    load_ohm over the power available from source_ohm is 4 Rs / RL times its
    square.
    """
    freq = np.asarray(freq, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    if source_ohm <= 0 or load_ohm <= 0:
        raise MeasureError(f"source {source_ohm:g} ohm and load {load_ohm:g} ohm must both be positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise strictly")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"sweep covers {freq[0]:g} to {freq[-1]:g} Hz, not {at:g} Hz")
    if np.any(input_density <= 0):
        raise MeasureError("input-referred noise is zero, so the gain is undefined")

    ratio = np.interp(at, freq, (output_density / input_density) ** 2)
    if ratio <= 0:
        raise MeasureError("output noise is zero")
    return 10 * math.log10(ratio * 4 * source_ohm / load_ohm)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="meas.nf", description="Noise figure referred to 290 K from a .noise run.")
    parser.add_argument("--column", default="inoise_spectrum")
    parser.add_argument("--freq", type=float, required=True, help="frequency in Hz")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--name", default="nf_db", help="figure name of the NF")
    parser.add_argument("--gain-name", help="figure name of the transducer gain, printed only when given")
    parser.add_argument("--output-column", default="onoise_spectrum")
    parser.add_argument("--load", type=float, help="load resistance in ohm, needed with --gain-name")
    parser.add_argument("file", metavar="FILE")
    args = parser.parse_args(argv)
    if args.gain_name is not None and args.load is None:
        parser.error("--gain-name needs --load")

    table = wrdata.read(args.file)
    table.check_scale("frequency")
    density = table.real(args.column)
    output = table.real(args.output_column) if args.gain_name is not None else None
    try:
        results = [(args.name, noise_figure_db(table.scale, density, args.freq, args.rs))]
        if output is not None:
            results.append((args.gain_name, transducer_gain_db(table.scale, density, output, args.freq, args.rs,
                                                               args.load)))
    except MeasureError as error:
        raise MeasureError(f"{args.file}: {error}") from None
    emit(results)


if __name__ == "__main__":
    sys.exit(run("meas.nf", main))
