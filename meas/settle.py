# ==============================================================================
# settle.py: tone gain read only where the run has settled
# ==============================================================================
import math

import numpy as np

from meas import MeasureError
from meas.tone import phasor, power_gain_db, transient

LIMIT_DB      = 0.05    # two windows must agree this closely
SPACING       = 2.0     # windows this many slowest time constants apart
STILL_CURRENT = 1e-3    # bias excursion, relative to its mean, that counts as none
STILL_GAIN_DB = 0.01    # gain excursion that counts as none
STEPS         = 20      # sliding windows in one window length
GRID          = 400     # time constants tried in a fit
TAIL          = 1.5     # a later fit this much slower is a separate tail

# The signed receiver's drift took the supply current 5 % and the gain 0.4 dB
# down, so STILL_CURRENT is worth about 0.01 dB of gain, as STILL_GAIN_DB is.


# ------------------------------------------------------------------------------
# Sliding windows
# ------------------------------------------------------------------------------

def window_mean(time, values, start, stop):
    """Mean of the piecewise-linear waveform over [start, stop]."""
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    span = np.concatenate([[start], time[inside], [stop]])
    level = np.concatenate([[edges[0]], values[inside], [edges[1]]])
    return float(np.sum(np.diff(span) * (level[:-1] + level[1:]) / 2) / (stop - start))


def window_starts(earliest, last, length):
    """Evenly spaced starts from earliest to last exactly, at least STEPS to a length."""
    count = int(math.ceil((last - earliest) / (length / STEPS) - 1e-6)) + 1
    return np.linspace(earliest, last, max(count, 2))


# ------------------------------------------------------------------------------
# Time constant
# ------------------------------------------------------------------------------

def fit_decay(starts, values):
    """Time constant and excursion of values = final + excursion * exp(-(t - t0) / tau).

    The time constant is searched on a log grid from a quarter of the hop to
    four spans and refined by a parabola through the best three points. A
    drift with no curvature inside the span ends on the top of the grid.
    """
    starts = np.asarray(starts, dtype=float)
    values = np.asarray(values, dtype=float)
    if starts.size < 4:
        raise MeasureError(f"{starts.size} sliding windows are too few to fit a time constant")
    span = starts[-1] - starts[0]
    hop = starts[1] - starts[0]
    taus = np.geomspace(hop / 4, 4 * span, GRID)

    def residual(tau):
        basis = np.column_stack([np.ones_like(starts), np.exp(-(starts - starts[0]) / tau)])
        coef, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return float(np.sum((basis @ coef - values) ** 2)), coef[1]

    errors = np.array([residual(tau)[0] for tau in taus])
    best = int(np.argmin(errors))
    tau = taus[best]
    if 0 < best < GRID - 1:
        low, mid, high = np.log(taus[best - 1:best + 2])
        e0, e1, e2 = errors[best - 1:best + 2]
        curve = e0 - 2 * e1 + e2
        if curve > 0:
            tau = math.exp(mid + (e0 - e2) / (2 * curve) * (high - mid))
    return tau, abs(residual(tau)[1])


def slowest(starts, series):
    """Slowest time constant among the series that move more than their floor.

    series holds (name, values, floor). Each is fitted over all its windows
    and over the later half, so a slow tail under a fast start is not missed.
    The later half's fit counts only where it is TAIL times slower, because
    on fewer windows its noise alone moves it by some tens of percent.
    Returns (tau, name), or (0, None) when nothing moves.
    """
    half = starts >= starts[0] + (starts[-1] - starts[0]) / 2
    found = (0.0, None)
    for name, values, floor in series:
        values = np.asarray(values, dtype=float)
        fits = [fit_decay(starts, values)]
        if np.count_nonzero(half) >= 4:
            tail = fit_decay(starts[half], values[half])
            if tail[0] > TAIL * fits[0][0]:
                fits.append(tail)
        for tau, excursion in fits:
            if excursion > floor and tau > found[0]:
                found = (tau, name)
    return found


# ------------------------------------------------------------------------------
# Settled gain
# ------------------------------------------------------------------------------

def window_gain_db(time, values, freq, start, length, load, input_dbm):
    return power_gain_db(abs(phasor(time, values, freq, start, start + length)), load, input_dbm)


def settled_gain(time, values, bias, freq, start, stop, earliest, load, input_dbm):
    """Gain over [start, stop], checked against the window of the same length at earliest.

    bias maps the name of each bias vector to its values. The run's slowest
    time constant comes from them and from the gain itself, over sliding
    windows from earliest to start. The two windows must lie at least SPACING
    of it apart and agree within LIMIT_DB. Returns (gain, difference, tau).
    """
    length = stop - start
    if not earliest < start:
        raise MeasureError(f"reference window at {earliest:g} s does not come before the read window at {start:g} s")
    if not bias:
        raise MeasureError("no bias vector to read a time constant from")
    slack = 1e-9 * (stop - earliest)
    if time[0] > earliest + slack or time[-1] < stop - slack:
        raise MeasureError(f"transient covers {time[0]:g} to {time[-1]:g} s, not {earliest:g} to {stop:g} s")

    starts = window_starts(earliest, start, length)
    series = []
    for name, vector in bias.items():
        means = np.array([window_mean(time, vector, at, at + length) for at in starts])
        level = abs(float(np.mean(means)))
        if not level > 1e-6 * float(np.max(np.abs(vector))):
            raise MeasureError(f"bias vector {name} has no mean to measure its drift against")
        series.append((name, means, STILL_CURRENT * level))
    gains = np.array([window_gain_db(time, values, freq, at, length, load, input_dbm) for at in starts])
    series.append(("the gain", gains, STILL_GAIN_DB))
    tau, slow = slowest(starts, series)

    apart = start - earliest
    if apart < SPACING * tau:
        raise MeasureError(f"{slow} settles with a time constant of {tau * 1e9:.3g} ns, so the windows at "
                           f"{earliest * 1e9:g} and {start * 1e9:g} ns must be at least "
                           f"{SPACING * tau * 1e9:.3g} ns apart (run longer)")
    difference = gains[-1] - gains[0]
    if abs(difference) > LIMIT_DB:
        raise MeasureError(f"gain moved {difference:+.3f} dB between the windows at {earliest * 1e9:g} and "
                           f"{start * 1e9:g} ns, more than {LIMIT_DB:g} dB")
    return gains[-1], difference, tau


def file_settled_gain(path, column, bias, freq, start, stop, earliest, load, input_dbm):
    """settled_gain of one wrdata transient, the tone taken from column."""
    table = transient(path)
    values = table.real(column)
    vectors = {name: table.real(name) for name in bias}
    try:
        return settled_gain(table.scale, values, vectors, freq, start, stop, earliest, load, input_dbm)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def settle_figures(reads):
    """The window difference and slowest time constant of each read, numbered as the files."""
    figures = []
    for name, scale, column in (("drift_db", 1, 1), ("tau_ns", 1e9, 2)):
        values = [read[column] * scale for read in reads]
        if len(values) == 1:
            figures.append((name, values[0]))
        else:
            figures += [(f"{name}_{index}", value) for index, value in enumerate(values, start=1)]
    return figures
