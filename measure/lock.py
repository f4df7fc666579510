"""Lock of the output to a multiple of the reference"""

import numpy as np

from .waveform import window


def rising_crossings(time, value, level):
    """Times at which value rises through level, linearly interpolated."""
    below = value[:-1] < level
    up = np.nonzero(below & (value[1:] >= level))[0]
    fraction = (level - value[up]) / (value[up + 1] - value[up])
    return time[up] + fraction * (time[up + 1] - time[up])


def window_crossings(time, value, start, stop):
    """Rising crossings inside the window through the window's own mean."""
    t, v = window(time, value, start, stop)
    return rising_crossings(t, v, np.trapezoid(v, t) / (t[-1] - t[0]))


def mean_frequency(time, value, start, stop, group=1):
    """Mean frequency over the window from its rising crossings through the window's mean.

    The periods counted are a whole number of groups. A locked output repeats every reference period, so with group set
    to the multiple the reference tones that move each crossing cancel between the first and last one counted."""
    crossings = window_crossings(time, value, start, stop)
    periods = (len(crossings) - 1) // group * group
    if periods < 2:
        raise ValueError(f"only {len(crossings)} rising crossings between {start:g} and {stop:g} s")
    return periods / (crossings[periods] - crossings[0])


def phase_drift_deg(time, value, target_hz, start, stop):
    """How far the output's phase against a tone at target_hz moves from the first half of the window to the second.

    Positive when the output runs ahead of the tone."""
    crossings = window_crossings(time, value, start, stop)
    middle = (start + stop) / 2
    halves = [crossings[crossings < middle], crossings[crossings >= middle]]
    if min(len(half) for half in halves) < 2:
        raise ValueError("too few crossings in a half of the window")
    angles = [np.angle(np.mean(np.exp(-2j * np.pi * target_hz * half))) for half in halves]
    return float(np.degrees(np.angle(np.exp(1j * (angles[1] - angles[0])))))


def locked(time, value, reference_hz, multiple=4, span=10e-9, tolerance_hz=2e6, drift_deg=10.0):
    """(whether locked, mean frequency, phase drift) over the last span of the run."""
    stop = time[-1]
    start = stop - span
    target = multiple * reference_hz
    frequency = mean_frequency(time, value, start, stop, multiple)
    drift = phase_drift_deg(time, value, target, start, stop)
    return abs(frequency - target) <= tolerance_hz and abs(drift) < drift_deg, frequency, drift
