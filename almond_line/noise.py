# Noise figure from .noise

import numpy as np

from almond_line.errors import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0
MATCH_TOLERANCE = 1e-6


def noise_figure_db(inoise, resistance=SOURCE_RESISTANCE, temperature=REFERENCE_TEMPERATURE):
    """Noise figure from the input-referred density (V/sqrt(Hz)) at the source's EMF."""
    inoise = np.asarray(inoise, dtype=float)
    if not np.all(np.isfinite(inoise)) or np.any(inoise < 0):
        raise MeasurementError("input-referred noise is negative or not finite")
    source = 4 * BOLTZMANN * temperature * resistance
    return 10 * np.log10(1 + inoise ** 2 / source)


def density_at(freq, inoise, target):
    """Return the noise density at target, interpolating power only between bracketing points."""
    freq = np.asarray(freq, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if len(freq) == 0:
        raise MeasurementError("no noise points")

    # Take a point that sits on the target
    close = np.abs(freq - target) <= MATCH_TOLERANCE * target
    if np.any(close):
        return float(inoise[np.argmax(close)])

    if target < freq[0] or target > freq[-1]:
        raise MeasurementError(
            f"{target / 1e9:g} GHz is outside the noise sweep "
            f"({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz)")
    above = int(np.searchsorted(freq, target))
    below = above - 1
    fraction = (target - freq[below]) / (freq[above] - freq[below])
    power = inoise[below] ** 2 + fraction * (inoise[above] ** 2 - inoise[below] ** 2)
    return float(np.sqrt(power))
