"""Stability factors of two-ports with known answers"""

import numpy as np
import pytest

from measure import twoport


def attenuator(loss=0.5):
    """A matched attenuator: no reflection, the same transmission both ways."""
    return 0.0, loss, loss, 0.0


def test_a_matched_6_db_attenuator():
    s = [np.array([value], dtype=complex) for value in attenuator()]
    assert twoport.rollett_k(*s)[0] == pytest.approx(2.125)
    assert twoport.mu(*s)[0] == pytest.approx(4.0)


def test_a_unilateral_amplifier_is_stable_by_its_output_match():
    # S12 = 0: mu is 1 / |S22| whatever the gain
    s = [np.array([value], dtype=complex) for value in (0.5, 0.0, 10.0, 0.5)]
    assert twoport.mu(*s)[0] == pytest.approx(2.0)
    s = [np.array([value], dtype=complex) for value in (0.5, 0.0, 10.0, 0.8)]
    assert twoport.mu(*s)[0] == pytest.approx(1.25)


def test_a_port_with_negative_resistance_is_unstable():
    # A reflection over 1 at port 1 gives mu under 0
    s = [np.array([value], dtype=complex) for value in (1.5, 0.01, 2.0, 0.3)]
    assert twoport.mu(*s)[0] < 0


def test_feedback_around_gain_makes_it_conditionally_stable():
    # Stable with S12 small, conditionally stable once S12 S21 is large against the port losses
    stable = [np.array([value], dtype=complex) for value in (0.5, 0.01, 3.0, 0.5)]
    marginal = [np.array([value], dtype=complex) for value in (0.5, 0.2, 3.0, 0.5)]
    assert twoport.mu(*stable)[0] > 1
    assert twoport.rollett_k(*stable)[0] > 1
    assert twoport.mu(*marginal)[0] < 1
    assert twoport.rollett_k(*marginal)[0] < 1


def test_scattering_from_the_port_voltages():
    # Port 1 driven: a matched port stands at half the emf, the other port at s21 emf / 2
    s11, s12, s21, s22 = twoport.scattering(([1.0], [3.0]), ([0.25], [1.5]))
    assert s11[0] == pytest.approx(0.0)
    assert s21[0] == pytest.approx(3.0)
    assert s12[0] == pytest.approx(0.25)
    assert s22[0] == pytest.approx(0.5)


def test_swapped_ports_give_the_source_side_factor():
    s11, s12, s21, s22 = (np.array([value], dtype=complex) for value in (0.2, 0.05, 4.0, 0.7))
    forward = twoport.mu(s11, s12, s21, s22)[0]
    backward = twoport.mu(s22, s21, s12, s11)[0]
    assert forward != pytest.approx(backward)
    # Both stay over 1 for this stable two-port, and K does not depend on the order
    assert min(forward, backward) > 1
    assert twoport.rollett_k(s11, s12, s21, s22)[0] == pytest.approx(twoport.rollett_k(s22, s21, s12, s11)[0])


def test_the_least_value_is_found_in_either_order():
    frequency = np.array([1e9, 10e9, 50e9, 100e9])
    values = np.array([1.2, 3.0, 0.9, 1.5])
    assert twoport.least(frequency, values) == (0.9, 50e9)
    assert twoport.least(frequency[::-1], values[::-1]) == (0.9, 50e9)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError, match="length"):
        twoport.scattering(([1.0, 1.0], [1.0, 1.0]), ([1.0], [1.0]))
    with pytest.raises(ValueError, match="not finite"):
        twoport.scattering(([np.nan], [1.0]), ([1.0], [1.0]))
    with pytest.raises(ValueError, match="not a number"):
        twoport.least([1e9, 2e9], [1.0, np.nan])
    with pytest.raises(ValueError):
        twoport.least([1e9], [])
