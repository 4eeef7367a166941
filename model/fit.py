# ==============================================================================
# fit.py: model parameters from block measurements
# ==============================================================================
import math

import numpy as np

from meas import MeasureError

Z0 = 50.0

# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def band_pass(freq, f0, q):
    """Second-order band-pass, unity at f0."""
    x = 1j * np.asarray(freq, dtype=float) / f0
    return (x / q) / (x * x + x / q + 1)


def low_pass(freq, f0, q):
    """Second-order resonant low-pass, unity at DC."""
    x = 1j * np.asarray(freq, dtype=float) / f0
    return 1 / (x * x + x / q + 1)


def lna_response(freq, f1, q1, f2, q2):
    return band_pass(freq, f1, q1) * band_pass(freq, f2, q2)


def compress(values, vsat, sharpness):
    """Smooth limiter v / (1 + (v/vsat)^2p)^(1/2p), the same as the modules'."""
    values = np.asarray(values, dtype=float)
    return values / (1 + (values * values / vsat**2) ** sharpness) ** (0.5 / sharpness)


def describing_gain(amplitude, vsat, sharpness, points=256):
    """Fundamental out over amplitude in, for a sine of that amplitude."""
    angle = 2 * math.pi * (np.arange(points) + 0.5) / points
    wave = np.sin(angle)
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    out = compress(np.outer(amplitude, wave), vsat, sharpness)
    return 2 * np.mean(out * wave, axis=1) / amplitude


# ------------------------------------------------------------------------------
# Shape fits
# ------------------------------------------------------------------------------

def _shape_error(measured_db, model_db):
    offset = np.mean(measured_db - model_db)
    return math.sqrt(np.mean((measured_db - model_db - offset) ** 2))


def _refine(cost, start, steps, iterations=600):
    """Nelder-Mead simplex from start, with steps setting the first simplex."""
    simplex = [np.array(start, dtype=float)]
    for index, step in enumerate(steps):
        vertex = np.array(start, dtype=float)
        vertex[index] += step
        simplex.append(vertex)
    values = [cost(vertex) for vertex in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            grown = cost(expanded)
            simplex[-1], values[-1] = (expanded, grown) if grown < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            shrunk = cost(contracted)
            if shrunk < values[-1]:
                simplex[-1], values[-1] = contracted, shrunk
            else:
                simplex = [simplex[0] + 0.5 * (vertex - simplex[0]) for vertex in simplex]
                values = [cost(vertex) for vertex in simplex]
    best = int(np.argmin(values))
    return list(simplex[best]), values[best]


def fit_lna_band(freq, s21_db):
    """Two resonators (f1 <= f2) fitted to the shape of |S21| in dB."""
    freq = np.asarray(freq, dtype=float)
    s21_db = np.asarray(s21_db, dtype=float)
    if freq.size < 6:
        raise MeasureError(f"{freq.size} points are too few to fit the LNA's band")

    def cost(point):
        f1, q1, f2, q2 = point
        if not (0.3 < q1 < 20 and 0.3 < q2 < 20 and 0 < f1 <= f2):
            return math.inf
        return _shape_error(s21_db, 20 * np.log10(np.abs(lna_response(freq, f1, q1, f2, q2))))

    low, high = freq.min(), freq.max()
    centres = np.linspace(low, high, 13)
    qualities = (0.8, 1.2, 1.8, 2.5, 3.5, 5.0)
    starts = sorted(((f1, q1, f2, q2) for f1 in centres for f2 in centres if f2 >= f1
                     for q1 in qualities for q2 in qualities), key=cost)
    point, error = min((_refine(cost, start, [0.02 * low, 0.2, 0.02 * low, 0.2]) for start in starts[:8]),
                       key=lambda result: result[1])
    return dict(zip(("f1", "q1", "f2", "q2"), point)), error


def fit_if_response(freq, gain_db):
    """Resonant low-pass fitted to the shape of the IF response in dB."""
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.size < 4:
        raise MeasureError(f"{freq.size} points are too few to fit the IF response")

    def cost(point):
        f0, q = point
        if not (0.3 < q < 30 and f0 > 0):
            return math.inf
        return _shape_error(gain_db, 20 * np.log10(np.abs(low_pass(freq, f0, q))))

    starts = [(f0, q) for f0 in np.linspace(0.6 * freq.min(), 1.6 * freq.max(), 25)
              for q in (0.6, 1, 1.5, 2.2, 3.3, 5, 8)]
    point, error = _refine(cost, min(starts, key=cost), [0.02 * freq.min(), 0.2])
    return dict(zip(("f0", "q"), point)), error


# ------------------------------------------------------------------------------
# Compression fit
# ------------------------------------------------------------------------------

# Below 1 the limiter's slope is not defined at zero, which the simulator's
# derivative of pow() turns into NaN at the operating point.
SHARPNESS = np.arange(1.0, 6.0001, 0.05)
VSAT_RANGE = (1e-3, 1e3)


def fit_compression(amplitudes, ratios_db):
    """Limiter (vsat, sharpness) from gain ratios at several input amplitudes.

    amplitudes are the limiter's input amplitudes in volts, smallest first;
    ratios_db are each level's gain less the smallest level's. Where no level
    compresses, the limiter is set far above the largest amplitude.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    ratios_db = np.asarray(ratios_db, dtype=float)
    if amplitudes.size < 2 or amplitudes.size != ratios_db.size:
        raise MeasureError(f"{amplitudes.size} amplitudes for {ratios_db.size} gain ratios")
    if not np.all(np.diff(amplitudes) > 0) or amplitudes[0] <= 0:
        raise MeasureError("amplitudes must be positive and rise")
    if abs(ratios_db[0]) > 1e-9:
        raise MeasureError("the first ratio must be that of the smallest level to itself")
    if np.all(ratios_db[1:] >= 0):
        return {"vsat": 100 * amplitudes[-1], "sharpness": 1.0}, 0.0

    def cost(vsat, sharpness):
        gains = describing_gain(amplitudes, vsat, sharpness)
        model_db = 20 * np.log10(gains / gains[0])
        return math.sqrt(np.mean((model_db - ratios_db) ** 2))

    grid = np.geomspace(amplitudes[0] / 4, 100 * amplitudes[-1], 160)
    best = min((cost(vsat, sharpness), vsat, sharpness) for sharpness in SHARPNESS[::4] for vsat in grid)
    point, error = _refine(lambda point: cost(math.exp(point[0]), point[1]) if 1 <= point[1] <= 6 else math.inf,
                           [math.log(best[1]), best[2]], [0.05, 0.1])
    return {"vsat": math.exp(point[0]), "sharpness": point[1]}, error


# ------------------------------------------------------------------------------
# Ports and gains
# ------------------------------------------------------------------------------

def impedance(reflection):
    return Z0 * (1 + reflection) / (1 - reflection)


def port_admittance(freq, r, c, l):
    """r, c and l in parallel; l = 0 leaves the coil out, as the modules do."""
    omega = 2 * math.pi * np.asarray(freq, dtype=float)
    coil = -1j / (omega * l) if l > 0 else 0
    return 1 / r + 1j * omega * c + coil


def port_impedance(freq, r, c, l):
    return 1 / port_admittance(freq, r, c, l)


def tank_divider(freq, r, c, l):
    """Voltage across a Z0 load per volt of a source current of 1/r A."""
    return (1 / r) / (port_admittance(freq, r, c, l) + 1 / Z0)


def shunt_port(f0, z0, freq=(), z_band=()):
    """Parallel r, c and l that equal z0 at f0.

    With a band of impedances the susceptance's slope is fitted by least
    squares around f0, as far as c and l stay positive. Without one, only the
    element that sets the sign of the susceptance is kept.
    """
    admittance = 1 / complex(z0)
    if admittance.real <= 0:
        raise MeasureError(f"port resistance not positive ({complex(z0).real:.1f} ohm)")
    omega0 = 2 * math.pi * f0
    least = max(admittance.imag / omega0, 0.0)
    cap = least
    freq = np.asarray(freq, dtype=float)
    if freq.size:
        if freq.size < 3 or freq.size != np.asarray(z_band).size:
            raise MeasureError(f"{freq.size} frequencies for {np.asarray(z_band).size} port impedances")
        omega = 2 * math.pi * freq
        basis = omega - omega0**2 / omega
        residual = (1 / np.asarray(z_band)).imag - admittance.imag * omega0 / omega
        cap = max(float(np.sum(residual * basis) / np.sum(basis * basis)), least)
    inverse_l = cap * omega0**2 - admittance.imag * omega0
    if inverse_l <= 1e-9 * abs(admittance) * omega0:
        return {"r": 1 / admittance.real, "c": admittance.imag / omega0, "l": 0.0}
    return {"r": 1 / admittance.real, "c": cap, "l": 1 / inverse_l}


def source_impedance(emf_phasor, port_phasor):
    """Impedance seen at a port fed from emf_phasor through Z0."""
    current = (emf_phasor - port_phasor) / Z0
    if abs(current) == 0:
        raise MeasureError("no current flows into the port")
    return port_phasor / current


def error_db(model_db, transistor_db):
    """Magnitude of the model's error, so a model reading low cannot pass."""
    return abs(model_db - transistor_db)


def ripple_db(gains_db):
    gains_db = np.asarray(gains_db, dtype=float)
    if gains_db.size < 2:
        raise MeasureError("a ripple needs at least two frequencies")
    return float(gains_db.max() - gains_db.min())
