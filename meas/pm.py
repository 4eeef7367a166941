# ==============================================================================
# pm.py: phase margin from .ac loop gain
# ==============================================================================
import math
import sys

import numpy as np

from meas import MeasureError, wrdata
from meas.command import Parser, emit, run
from meas.worst import numbered

NO_CROSSING = 180.0


def phase_margin(freq, loop):
    """Phase margin in degrees, or None when |T| stays below 1 throughout.

    T is the return ratio, near +|T| at low frequency for a stable negative
    feedback loop. The crossing is the first fall of |T| through 1, placed by
    interpolating log|T| in log f, and the phase there is interpolated the
    same way after unwrapping from the lowest frequency.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 2:
        raise MeasureError("sweep holds fewer than two frequencies")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and strictly rising")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain has a phase of {phase[0]:.1f} deg at {freq[0]:g} Hz, not near 0: "
                           "T must be the return ratio of a negative feedback loop")

    level = np.log(magnitude)
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if falls.size == 0:
        if np.all(level < 0):
            return None
        raise MeasureError(f"|T| is still above 1 at {freq[-1]:g} Hz, where the sweep stops")

    index = falls[0]
    log_freq = np.log(freq[index:index + 2])
    fraction = level[index] / (level[index] - level[index + 1])
    crossing = math.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    phase_there = np.interp(math.log(crossing), log_freq, phase[index:index + 2])
    return 180.0 + phase_there


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="meas.pm", description="Phase margin of each loop gain and the least of them.")
    parser.add_argument("--column", required=True, help="complex loop gain vector")
    parser.add_argument("--name", required=True, help="figure name")
    parser.add_argument("files", nargs="+", metavar="FILE")
    args = parser.parse_args(argv)

    margins = []
    for path in args.files:
        table = wrdata.read(path)
        table.check_scale("frequency")
        loop = table.complex(args.column)
        try:
            margin = phase_margin(table.scale, loop)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        if margin is None:
            sys.stderr.write(f"meas.pm: {path}: |T| stays below 1 at every frequency, so there is no crossing "
                             f"and {NO_CROSSING:g} deg is printed\n")
            margin = NO_CROSSING
        margins.append(margin)
    emit(numbered(args.name, margins, "min"))


if __name__ == "__main__":
    sys.exit(run("meas.pm", main))
