# Rollett stability factor

import numpy as np


def rollett(s):
    """Return K and |delta| for each frequency of an (n, 2, 2) S-matrix array."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2

    # Give a unilateral point an infinite K instead of a division warning
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(loop > 0, numerator / (2 * np.where(loop > 0, loop, 1.0)), np.inf)
    return k, np.abs(delta)
