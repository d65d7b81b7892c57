# Band and worst-case picks

import numpy as np

from almond_line.errors import MeasurementError
from almond_line.stability import rollett

GAIN_BAND = (0.5e9, 3.5e9)
STABILITY_BAND = (0.1e9, 10e9)
EDGE_TOLERANCE = 1e-8


def band(freq, values, fmin, fmax, minimum_points=2):
    """Return the points inside [fmin, fmax], sorted by frequency."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.shape != values.shape or freq.ndim != 1:
        raise MeasurementError("frequency and value arrays differ in shape")
    if not np.all(np.isfinite(freq)):
        raise MeasurementError("frequency is not finite")

    # Sort first, so that ties and results do not depend on the input order
    order = np.argsort(freq, kind="stable")
    freq, values = freq[order], values[order]

    inside = (freq >= fmin * (1 - EDGE_TOLERANCE)) & (freq <= fmax * (1 + EDGE_TOLERANCE))
    if np.count_nonzero(inside) < minimum_points:
        raise MeasurementError(
            f"only {np.count_nonzero(inside)} points from {fmin / 1e9:g} to {fmax / 1e9:g} GHz")
    freq, values = freq[inside], values[inside]
    if np.any(np.isnan(values)):
        raise MeasurementError("value is NaN inside the band")
    return freq, values


def lowest(freq, values, fmin, fmax):
    """Return (value, frequency) of the minimum; a tie goes to the lowest frequency."""
    freq, values = band(freq, values, fmin, fmax)
    index = int(np.argmin(values))
    return float(values[index]), float(freq[index])


def highest(freq, values, fmin, fmax):
    """Return (value, frequency) of the maximum; a tie goes to the lowest frequency."""
    freq, values = band(freq, values, fmin, fmax)
    index = int(np.argmax(values))
    return float(values[index]), float(freq[index])


def ripple(freq, values, fmin, fmax):
    freq, values = band(freq, values, fmin, fmax)
    return float(np.max(values) - np.min(values))


def decibels(s):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(s))


def sparams_figures(freq, s):
    """Return the figures of the sparams bench from an (n, 2, 2) S-matrix array."""
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (len(freq), 2, 2):
        raise MeasurementError(f"S-matrix array has shape {s.shape}, expected ({len(freq)}, 2, 2)")
    fmin, fmax = GAIN_BAND
    s21_db = decibels(s[:, 1, 0])
    s21_min, s21_min_freq = lowest(freq, s21_db, fmin, fmax)
    s21_max, s21_max_freq = highest(freq, s21_db, fmin, fmax)
    k, delta = rollett(s)
    return {
        "s21_min_db": s21_min,
        "s21_min_ghz": s21_min_freq / 1e9,
        "s21_max_ghz": s21_max_freq / 1e9,
        "s21_ripple_db": s21_max - s21_min,
        "s11_max_db": highest(freq, decibels(s[:, 0, 0]), fmin, fmax)[0],
        "s22_max_db": highest(freq, decibels(s[:, 1, 1]), fmin, fmax)[0],
        "k_min": lowest(freq, k, *STABILITY_BAND)[0],
        "delta_max": highest(freq, delta, *STABILITY_BAND)[0],
    }



def ground_figures(freq, s):
    """Return the sparams bench's figures, with the frequency of the lowest K after K."""
    figures = sparams_figures(freq, s)
    k, _ = rollett(np.asarray(s, dtype=complex))
    k_min_freq = lowest(freq, k, *STABILITY_BAND)[1]
    ordered = {}
    for name, value in figures.items():
        ordered[name] = value
        if name == "k_min":
            ordered["k_min_ghz"] = k_min_freq / 1e9
    return ordered
