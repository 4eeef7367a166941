# ==============================================================================
# sp.py: in-band S-parameter figures and mu stability factor
# ==============================================================================
import sys

import numpy as np

from meas import MeasureError, wrdata
from meas.command import Parser, emit, run

CENTER = 60e9


def db(values):
    """Magnitude in dB, -inf where a value is exactly zero."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu of the input side at every frequency."""
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasureError("mu is undefined where |S22 - delta conj(S11)| + |S12 S21| is zero")
    return (1 - np.abs(s11) ** 2) / denominator


def band_values(freq, values, low, high):
    """Values inside [low, high], with both band edges interpolated linearly."""
    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"sweep covers {freq[0]:g} to {freq[-1]:g} Hz, not the band {low:g} to {high:g} Hz")
    inside = values[(freq > low) & (freq < high)]
    return np.concatenate([np.interp([low, high], freq, values), inside])


def figures(freq, s11, s12, s21, s22, low, high):
    """The six figures of one sweep, in printing order."""
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2:
        raise MeasureError("sweep holds fewer than two frequencies")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise strictly")
    if not freq[0] <= CENTER <= freq[-1]:
        raise MeasureError(f"sweep covers {freq[0]:g} to {freq[-1]:g} Hz, not {CENTER:g} Hz")

    s21_db = db(s21)
    s21_band = band_values(freq, s21_db, low, high)
    s11_band = band_values(freq, db(s11), low, high)
    stability = mu(s11, s12, s21, s22)
    return [
        ("s21_ripple_db", float(s21_band.max() - s21_band.min())),
        ("s11_max_db",    float(s11_band.max())),
        ("s21_peak_db",   float(s21_band.max())),
        ("s21_60_db",     float(np.interp(CENTER, freq, s21_db))),
        ("mu_min",        float(stability.min())),
        ("mu_min_ghz",    float(freq[np.argmin(stability)] / 1e9)),
    ]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="meas.sp", description="In-band S21 and S11 figures and least mu from an .sp run.")
    parser.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"), help="band edges in Hz")
    parser.add_argument("file", metavar="FILE")
    args = parser.parse_args(argv)

    table = wrdata.read(args.file)
    table.check_scale("frequency")
    s = {name: table.complex(name) for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2")}
    try:
        results = figures(table.scale, s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"], *args.band)
    except MeasureError as error:
        raise MeasureError(f"{args.file}: {error}") from None
    emit(results)


if __name__ == "__main__":
    sys.exit(run("meas.sp", main))
