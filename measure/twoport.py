"""Two-port scattering parameters and stability factors"""

import numpy as np


def scattering(port1_driven, port2_driven, emf=2.0):
    """(s11, s12, s21, s22) from the port voltages of two runs, each driving one port by emf through its reference.

    port1_driven and port2_driven are (v1, v2) pairs of complex arrays, the voltages at ports 1 and 2 in each run."""
    (v11, v21), (v12, v22) = (tuple(np.asarray(v, dtype=complex) for v in pair) for pair in (port1_driven, port2_driven))
    if len({v.shape for v in (v11, v21, v12, v22)}) != 1:
        raise ValueError("the four port voltages differ in length")
    if not all(np.all(np.isfinite(v)) for v in (v11, v21, v12, v22)):
        raise ValueError("a port voltage is not finite")
    return 2 * v11 / emf - 1, 2 * v12 / emf, 2 * v21 / emf, 2 * v22 / emf - 1


def rollett_k(s11, s12, s21, s22):
    """Rollett's K; with |delta| under 1, K over 1 means unconditionally stable."""
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def mu(s11, s12, s21, s22):
    """Edwards and Sinsky's mu, seen from the load: over 1 means unconditionally stable, and larger is more stable."""
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))


def least(frequency, values):
    """(smallest value, its frequency)."""
    frequency, values = np.asarray(frequency), np.asarray(values)
    if len(frequency) != len(values) or not len(values):
        raise ValueError("frequencies and values differ in length or are empty")
    if np.any(np.isnan(values)):
        raise ValueError("a stability factor is not a number")
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])
