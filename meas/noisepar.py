# ==============================================================================
# noisepar.py: amplifier noise parameters, input impedance and gain
# ==============================================================================
import math
import sys

import numpy as np

from meas import MeasureError, wrdata
from meas.command import Parser, emit, run
from meas.nf import BOLTZMANN, T0

FIT_LIMIT = 1e-3


def noise_parameters(admittances, factors):
    """Fmin, Rn and Yopt from noise factors measured at known source admittances.

    F*Gs = a*Gs + Rn*(Gs^2 + Bs^2) + b*Bs + c is linear in (a, Rn, b, c), so
    six or more sources give a least-squares solution.
    """
    ys = np.asarray(admittances, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if ys.size < 6 or ys.size != factors.size:
        raise MeasureError("noise fit needs six or more source admittances, one factor each")
    if np.any(ys.real <= 0):
        raise MeasureError("source conductance must be positive")
    gs, bs = ys.real, ys.imag
    matrix = np.column_stack([gs, gs**2 + bs**2, bs, np.ones_like(gs)])
    (a, rn, b, c), *_ = np.linalg.lstsq(matrix, factors * gs, rcond=None)
    if rn <= 0:
        raise MeasureError(f"fitted Rn of {rn:g} ohm is not positive")
    bopt = -b / (2 * rn)
    gopt_squared = c / rn - bopt**2
    if gopt_squared <= 0:
        raise MeasureError("fitted Gopt is not real")
    gopt = math.sqrt(gopt_squared)
    fmin = a + 2 * rn * gopt
    model = fmin + rn / gs * np.abs(ys - complex(gopt, bopt)) ** 2
    residual = float(np.max(np.abs(model / factors - 1)))
    return fmin, rn, complex(gopt, bopt), residual


def point(table, freq):
    """Row of the sweep point at freq."""
    table.check_scale("frequency")
    scale = np.real(table.scale)
    matches = np.flatnonzero(np.abs(scale - freq) <= 1.0)
    if matches.size != 1:
        raise MeasureError(f"{table.path}: no single point at {freq:g} Hz in the sweep "
                           f"({scale[0]:g} to {scale[-1]:g} Hz)")
    return int(matches[0])


def input_figures(table, freq, node_in, node_out, source):
    """Input impedance and voltage gain from an .ac run driven by `source`.

    ngspice gives a source's current into its positive node, so the current
    delivered to the circuit is its negative.
    """
    row = point(table, freq)
    v_in = table.complex(node_in)[row]
    v_out = table.complex(node_out)[row]
    current = -table.complex(f"i({source})")[row]
    if v_in == 0 or current == 0:
        raise MeasureError(f"{table.path}: no drive at the input at {freq:g} Hz")
    if v_out == 0:
        raise MeasureError(f"{table.path}: no signal at the output at {freq:g} Hz")
    return v_in / current, v_out / v_in


def source_factor(table, freq):
    """Source admittance and noise factor of one .noise run at freq."""
    row = point(table, freq)
    density = table.real("inoise_spectrum")[row]
    source = complex(table.real("source_re")[row], table.real("source_im")[row])
    if source.real <= 0:
        raise MeasureError(f"{table.path}: source resistance {source.real:g} ohm is not positive")
    return 1 / source, density**2 / (4 * BOLTZMANN * T0 * source.real)


def fit(admittances, factors):
    """Fmin, Rn and Yopt, refused where the fit misses a measured factor."""
    try:
        fmin, rn, yopt, residual = noise_parameters(admittances, factors)
    except MeasureError as error:
        raise MeasureError(f"noise parameters: {error}") from None
    if residual > FIT_LIMIT:
        raise MeasureError(f"noise parameters miss a measured noise factor by {residual:.2%}")
    return fmin, rn, yopt


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="meas.noisepar", description="Noise parameters, input impedance and voltage gain at one frequency.")
    parser.add_argument("--freq", type=float, required=True, help="frequency in Hz")
    parser.add_argument("--ac", required=True, help=".ac run with the input, output and source current")
    parser.add_argument("--input", required=True, help="input node voltage, e.g. v(buf_in)")
    parser.add_argument("--output", required=True, help="output node voltage across the load")
    parser.add_argument("--source", required=True, help="voltage source that drives the input")
    parser.add_argument("files", nargs="+", metavar="FILE", help=".noise runs, each with source_re and source_im")
    args = parser.parse_args(argv)

    z_in, gain = input_figures(wrdata.read(args.ac), args.freq, args.input, args.output, args.source)
    sources = [source_factor(wrdata.read(path), args.freq) for path in args.files]
    fmin, rn, yopt = fit([admittance for admittance, _ in sources], [factor for _, factor in sources])
    zopt = 1 / yopt
    emit([("zin_re_ohm",  z_in.real),
          ("zin_im_ohm",  z_in.imag),
          ("gain_db",     20 * math.log10(abs(gain))),
          ("nfmin_db",    10 * math.log10(fmin)),
          ("rn_ohm",      rn),
          ("zopt_re_ohm", zopt.real),
          ("zopt_im_ohm", zopt.imag)])


if __name__ == "__main__":
    sys.exit(run("meas.noisepar", main))
