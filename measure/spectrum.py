"""Tones of a periodic waveform"""

import numpy as np

from .waveform import window


def tone(time, value, frequency, start, stop):
    """Complex amplitude (peak) of the tone at frequency over [start, stop], which should hold whole periods of it."""
    t, v = window(time, value, start, stop)
    return 2 * np.trapezoid(v * np.exp(-2j * np.pi * frequency * t), t) / (stop - start)


def whole_periods(frequency, stop, span):
    """The start of the longest window ending at stop, at most span long, that holds whole periods of frequency."""
    periods = np.floor(span * frequency)
    if periods < 1:
        raise ValueError(f"a span of {span:g} s holds no period at {frequency:g} Hz")
    return stop - periods / frequency


def dbm(amplitude, ohms=50.0):
    """Power of a sine of this peak amplitude into a resistive load, in dBm."""
    power = abs(amplitude) ** 2 / (2 * ohms)
    if power <= 0:
        raise ValueError("no power in the tone")
    return 10 * np.log10(power / 1e-3)


def dbc(carrier, tone_amplitude):
    """How far a tone lies below the carrier, in dB (positive when below)."""
    if abs(tone_amplitude) == 0:
        return float("inf")
    return 20 * np.log10(abs(carrier) / abs(tone_amplitude))
