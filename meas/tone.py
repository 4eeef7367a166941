# ==============================================================================
# tone.py: tone amplitude and power gain from a transient
# ==============================================================================
import math

import numpy as np

from meas import MeasureError, wrdata

CYCLE_TOLERANCE = 1e-3


def phasor(time, values, freq, start, stop):
    """Complex amplitude of the tone at freq over [start, stop].

    The waveform is taken as piecewise linear between the simulator's own
    time points, and its Fourier integral is evaluated exactly on every
    segment, so uneven steps need no resampling. The window must hold a whole
    number of periods, because other tones and DC would otherwise leak in.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise MeasureError("transient holds fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time scale runs backwards")
    if not 0 <= start < stop:
        raise MeasureError(f"window [{start:g}, {stop:g}] s is empty")
    if freq <= 0:
        raise MeasureError(f"tone frequency {freq:g} Hz is not positive")

    cycles = (stop - start) * freq
    if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
        raise MeasureError(f"window of {stop - start:g} s holds {cycles:.4f} periods of {freq:g} Hz, not a whole number")
    slack = 1e-9 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"transient covers {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")

    # clip to the window
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    time = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[edges[0]], values[inside], [edges[1]]])

    # exact integral of each linear segment around its midpoint
    omega = 2 * math.pi * freq
    half = np.diff(time) / 2
    middle = time[:-1] + half
    level = (values[:-1] + values[1:]) / 2
    slope = np.divide(np.diff(values), 2 * half, out=np.zeros_like(half), where=half > 0)
    angle = omega * half
    even = 2 * np.sin(angle) / omega
    odd = -2j * (np.sin(angle) - angle * np.cos(angle)) / omega**2
    integral = np.sum(np.exp(-1j * omega * middle) * (level * even + slope * odd))
    return 2 * integral / (stop - start)


def amplitude(time, values, freq, start, stop):
    return abs(phasor(time, values, freq, start, stop))


def power_gain_db(peak, load, input_dbm):
    """Gain in dB from a peak voltage across load to an input power in dBm."""
    if load <= 0:
        raise MeasureError(f"load of {load:g} ohm is not positive")
    if peak <= 0:
        raise MeasureError("no tone found at the measured frequency")
    power_mw = peak**2 / (2 * load) / 1e-3
    return 10 * math.log10(power_mw) - input_dbm


def transient(path):
    """One wrdata file, refused unless its scale is time."""
    table = wrdata.read(path)
    table.check_scale("time")
    return table


def file_gain_db(path, column, freq, start, stop, load, input_dbm):
    """Power gain of one wrdata transient, the tone taken from column."""
    table = transient(path)
    values = table.real(column)
    try:
        peak = amplitude(table.scale, values, freq, start, stop)
        return power_gain_db(peak, load, input_dbm)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
