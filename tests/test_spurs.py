"""Tones beside the harmonics, on signals with known answers"""

import numpy as np
import pytest

from measure import spectrum

FUNDAMENTAL = 14.37e9
CARRIER = 0.3
SPAN = 4e-9
STOP = 8e-9
START = STOP - SPAN


def output(tones, fundamental=FUNDAMENTAL, harmonics=None, stop=STOP):
    """Carrier at twice the fundamental with the given harmonics and other tones, on an uneven grid of about 1 ps."""
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(0.4e-12, 1.0e-12, int(stop / 0.6e-12)))
    time = np.concatenate(([0.0], time[time < stop], [stop]))
    levels = {1: 0.02, 2: CARRIER, 3: 0.05} if harmonics is None else harmonics
    value = 0.4 + sum(level * np.sin(2 * np.pi * k * fundamental * time + k) for k, level in levels.items())
    for frequency, level in tones:
        value = value + level * np.sin(2 * np.pi * frequency * time + 0.3)
    return time, value


def spur(time, value, fundamental=FUNDAMENTAL, start=START, stop=STOP):
    return spectrum.strongest_spur(time, value, fundamental, start, stop, highest=100e9)


# level and place

def test_a_tone_20_db_down_reads_20_db():
    time, value = output([(63.1e9, CARRIER / 10)])
    found = spur(time, value)
    assert found.dbc == pytest.approx(20.0, abs=0.1)
    assert found.frequency == pytest.approx(63.1e9, abs=5e6)
    assert found.carrier_frequency == pytest.approx(2 * FUNDAMENTAL, abs=5e6)
    assert found.carrier_amplitude == pytest.approx(CARRIER, rel=2e-3)


def test_a_tone_just_outside_the_guard_band_is_found():
    # 2.5 GHz from the carrier is ten bins of a 4 ns window, four past the guard
    time, value = output([(2 * FUNDAMENTAL + 2.5e9, CARRIER / 100)])
    assert spur(time, value).dbc == pytest.approx(40.0, abs=0.2)


def test_strong_harmonics_are_no_tones():
    levels = {1: 0.2, 2: CARRIER, 3: CARRIER, 4: 0.2, 5: 0.1, 6: 0.05}
    time, value = output([(51.7e9, CARRIER / 100)], harmonics=levels)
    found = spur(time, value)
    assert found.dbc == pytest.approx(40.0, abs=0.2)
    assert found.frequency == pytest.approx(51.7e9, abs=20e6)


def test_harmonics_alone_leave_no_tone_near_the_limit():
    # The carrier's sidelobes just past the guard band are the floor, about 58 dB down
    levels = {1: 0.2, 2: CARRIER, 3: CARRIER, 4: 0.2}
    time, value = output([], harmonics=levels)
    assert spur(time, value).dbc > 55


def test_the_stronger_of_two_tones_is_reported_in_either_order():
    for low_level, high_level, frequency in ((CARRIER / 10, CARRIER / 20, 50.3e9), (CARRIER / 20, CARRIER / 10, 63.1e9)):
        time, value = output([(50.3e9, low_level), (63.1e9, high_level)])
        found = spur(time, value)
        assert found.dbc == pytest.approx(20.0, abs=0.1)
        assert found.frequency == pytest.approx(frequency, abs=5e6)


def test_the_fundamental_is_the_strongest_tone_of_the_tank():
    time, value = output([(63.1e9, 0.05)], harmonics={1: 0.8, 3: 0.1})
    frequency, amplitude = spectrum.strongest_tone(time, value, START, STOP)
    assert frequency == pytest.approx(FUNDAMENTAL, rel=1e-5)
    assert amplitude == pytest.approx(0.8, rel=2e-3)


# worst of the codes

def test_the_worst_code_is_picked_in_either_order():
    near, far = spectrum.Spur(12.0, 63e9, 28e9, 0.3), spectrum.Spur(45.0, 50e9, 30e9, 0.3)
    assert spectrum.worst({0: far, 63: near}) == (63, near)
    assert spectrum.worst({0: near, 63: far}) == (0, near)


def test_worst_of_nothing_or_of_no_level_raises():
    with pytest.raises(ValueError):
        spectrum.worst({})
    with pytest.raises(ValueError):
        spectrum.worst({0: spectrum.Spur(float("nan"), 63e9, 28e9, 0.3), 63: spectrum.Spur(30.0, 50e9, 30e9, 0.3)})


# inputs that give no answer

def test_missing_empty_or_broken_input_raises():
    time, value = output([(63.1e9, 0.03)])
    broken = value.copy()
    broken[len(broken) // 2] = np.nan
    for bad_time, bad_value in ((None, value), (time, None), (np.array([]), np.array([])), (time, broken), (time, value[:-1])):
        with pytest.raises(ValueError):
            spur(bad_time, bad_value)
    with pytest.raises(ValueError):
        spur(time, value, fundamental=None)
    with pytest.raises(ValueError):
        spur(time, value, fundamental=float("nan"))


def test_a_window_too_short_raises():
    time, value = output([(63.1e9, 0.03)])
    # 0.5 ns holds about seven periods of the fundamental
    with pytest.raises(ValueError):
        spur(time, value, start=STOP - 0.5e-9)
    with pytest.raises(ValueError):
        spur(time, value, start=-1e-9)
    short_time, short_value = time[:40], value[:40]
    with pytest.raises(ValueError):
        spur(short_time, short_value, start=short_time[0], stop=short_time[-1])
