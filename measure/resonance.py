"""Resonance of the tank from a small-signal sweep"""

import numpy as np


def peak_frequency(frequency, magnitude):
    """The frequency of the largest magnitude, refined by a parabola through log magnitude at its neighbours."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if len(frequency) != len(magnitude) or len(frequency) < 3 or np.any(magnitude <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("a sweep needs three or more rising frequencies with positive magnitudes")
    top = int(np.argmax(magnitude))
    if top in (0, len(magnitude) - 1):
        raise ValueError(f"the peak lies at the end of the sweep, {frequency[top]:g} Hz")
    f, y = frequency[top - 1:top + 2], np.log(magnitude[top - 1:top + 2])
    a, b, _ = np.polyfit(f - f[1], y, 2)
    if a >= 0:
        return float(frequency[top])
    return float(f[1] - b / (2 * a))


def largest_step(frequencies):
    """(largest step between adjacent codes, the code where it starts). Frequencies are listed by code."""
    steps = np.abs(np.diff(np.asarray(frequencies, float)))
    if len(steps) == 0 or not np.all(np.isfinite(steps)):
        raise ValueError("the tuning curve needs two or more finite frequencies")
    code = int(np.argmax(steps))
    return float(steps[code]), code


def nearest_code(frequencies, wanted):
    """The code whose frequency lies nearest the one wanted."""
    frequencies = np.asarray(frequencies, float)
    if len(frequencies) == 0 or not np.all(np.isfinite(frequencies)):
        raise ValueError("the tuning curve holds no finite frequency")
    return int(np.argmin(np.abs(frequencies - wanted)))
