"""Tones of a periodic waveform"""

from dataclasses import dataclass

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


# Hann-windowed search for tones

# Exclude 6 bins (6 / span) either side of every harmonic of the fundamental. A Hann window's sidelobes lie under
# -58 dB past 6 bins, so even a harmonic as strong as the carrier leaks no tone near a 30 dB limit, and the skirt of
# an amplitude that still settles stays inside the band. A clean signal therefore reads about 58 dB, not more.
GUARD_BINS = 6
# Zero-pad eightfold, so the coarse peak lies within 1/16 bin before the fit refines it
PADDING = 8
SHORTEST = 64
# Golden-section steps of the fit, enough to shrink one padded bin under 1e-9 of itself
FIT_STEPS = 45


@dataclass
class Spur:
    dbc: float
    frequency: float
    carrier_frequency: float
    carrier_amplitude: float


class _Spectrum:
    """Samples of [start, stop] on an even grid under a periodic Hann window, and their zero-padded FFT."""

    def __init__(self, time, value, start, stop):
        if time is None or value is None:
            raise ValueError("no waveform")
        time, value = np.asarray(time, float), np.asarray(value, float)
        if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
            raise ValueError(f"time and value need one matching dimension, not {time.shape} and {value.shape}")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
            raise ValueError("the waveform holds a value that is not finite")
        if np.any(np.diff(time) <= 0):
            raise ValueError("time does not rise")
        count = len(window(time, value, start, stop)[0]) - 1
        if count < SHORTEST:
            raise ValueError(f"{count} samples in the window, fewer than {SHORTEST}")
        self.span, self.step = stop - start, (stop - start) / count
        self.offsets = np.arange(count) * self.step

        # Resample by a cubic spline over the window and two samples beyond each end. Linear interpolation of uneven
        # steps of about 1 ps spreads errors of -40 dB of a 43 GHz harmonic over the whole spectrum.
        first = max(np.searchsorted(time, start) - 2, 0)
        last = min(np.searchsorted(time, stop, side="right") + 2, len(time))
        sampled = _spline(time[first:last], value[first:last], start + self.offsets)
        hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
        self.weighted = (sampled - np.mean(sampled)) * hann
        self.gain = np.sum(hann) / 2
        self.frequencies = np.fft.rfftfreq(count * PADDING, self.step)
        self.amplitudes = np.abs(np.fft.rfft(self.weighted, count * PADDING)) / self.gain

    @property
    def nyquist(self):
        return 0.5 / self.step

    def amplitude(self, frequency):
        return abs(np.sum(self.weighted * np.exp(-2j * np.pi * frequency * self.offsets))) / self.gain

    def fit(self, index):
        """(frequency, peak amplitude) of the tone whose padded bin is index, by a golden-section search on the DTFT."""
        width = self.frequencies[1]
        low, high = self.frequencies[index] - width, self.frequencies[index] + width
        ratio = (np.sqrt(5) - 1) / 2
        for _ in range(FIT_STEPS):
            left, right = high - ratio * (high - low), low + ratio * (high - low)
            if self.amplitude(left) < self.amplitude(right):
                low = left
            else:
                high = right
        middle = (low + high) / 2
        return float(middle), float(self.amplitude(middle))

    def strongest(self, inside):
        """Index of the largest local maximum where inside is true, or None."""
        amplitudes = self.amplitudes
        peaks = np.zeros(len(amplitudes), bool)
        peaks[1:-1] = (amplitudes[1:-1] >= amplitudes[:-2]) & (amplitudes[1:-1] >= amplitudes[2:])
        candidates = np.nonzero(peaks & inside)[0]
        return int(candidates[np.argmax(amplitudes[candidates])]) if len(candidates) else None


def _spline(x, y, points):
    """A natural cubic spline through (x, y), at points inside x."""
    steps, slopes = np.diff(x), np.diff(y) / np.diff(x)
    if len(x) < 3:
        return np.interp(points, x, y)

    # Solve for the curvature at the inner knots by the Thomas algorithm
    lower, diagonal, upper = steps[:-1], 2 * (steps[:-1] + steps[1:]), steps[1:]
    right = 6 * np.diff(slopes)
    size = len(diagonal)
    upper_scaled, right_scaled = np.empty(size), np.empty(size)
    upper_scaled[0], right_scaled[0] = upper[0] / diagonal[0], right[0] / diagonal[0]
    for k in range(1, size):
        pivot = diagonal[k] - lower[k] * upper_scaled[k - 1]
        upper_scaled[k] = upper[k] / pivot
        right_scaled[k] = (right[k] - lower[k] * right_scaled[k - 1]) / pivot
    for k in range(size - 2, -1, -1):
        right_scaled[k] -= upper_scaled[k] * right_scaled[k + 1]
    curvature = np.concatenate(([0.0], right_scaled, [0.0]))

    # Evaluate each point on its own interval
    k = np.clip(np.searchsorted(x, points) - 1, 0, len(x) - 2)
    before, after, step = points - x[k], x[k + 1] - points, steps[k]
    return ((curvature[k] * after ** 3 + curvature[k + 1] * before ** 3) / (6 * step)
            + (y[k] / step - curvature[k] * step / 6) * after + (y[k + 1] / step - curvature[k + 1] * step / 6) * before)


def strongest_tone(time, value, start, stop, low=0.0, high=None):
    """(frequency, peak amplitude) of the strongest tone between low and high over [start, stop]."""
    windowed = _Spectrum(time, value, start, stop)
    high = windowed.nyquist if high is None else high
    index = windowed.strongest((windowed.frequencies > low) & (windowed.frequencies < high))
    if index is None:
        raise ValueError(f"no tone between {low:g} and {high:g} Hz")
    return windowed.fit(index)


def strongest_spur(time, value, fundamental, start, stop, carrier=2, highest=None):
    """The strongest tone up to highest that is no harmonic of the fundamental, against the carrier harmonic.

    The window [start, stop] needs no whole number of periods. It must hold 24 periods of the fundamental, so that
    the bands left out around the harmonics cover at most half of the spectrum."""
    windowed = _Spectrum(time, value, start, stop)
    if fundamental is None or not (np.isfinite(fundamental) and fundamental > 0):
        raise ValueError(f"no fundamental at {fundamental} Hz")
    guard = GUARD_BINS / windowed.span
    if fundamental < 4 * guard:
        raise ValueError(f"the window holds {fundamental * windowed.span:.3g} periods of the fundamental, under {4 * GUARD_BINS}")
    highest = 0.8 * windowed.nyquist if highest is None else highest
    if not carrier * fundamental < highest <= windowed.nyquist:
        raise ValueError(f"a search up to {highest:g} Hz needs the carrier below it and the sampling above twice it")

    frequencies = windowed.frequencies
    near = windowed.strongest(np.abs(frequencies - carrier * fundamental) < guard)
    if near is None:
        raise ValueError(f"no carrier near {carrier * fundamental:g} Hz")
    carrier_frequency, carrier_amplitude = windowed.fit(near)
    harmonic = np.abs(frequencies - fundamental * np.round(frequencies / fundamental)) < guard
    index = windowed.strongest(~harmonic & (frequencies < highest))
    if index is None:
        return Spur(float("inf"), float("nan"), carrier_frequency, carrier_amplitude)
    frequency, amplitude = windowed.fit(index)
    return Spur(float(dbc(carrier_amplitude, amplitude)), frequency, carrier_frequency, carrier_amplitude)


def worst(spurs):
    """(key, spur) of the spur closest to its carrier in a dict of them."""
    if not spurs:
        raise ValueError("no spur to compare")
    if any(np.isnan(spur.dbc) for spur in spurs.values()):
        raise ValueError("a spur has no level")
    key = min(spurs, key=lambda name: spurs[name].dbc)
    return key, spurs[key]
