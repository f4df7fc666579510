"""Return-loss arithmetic of the match bench"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import return_loss  # noqa: E402


def loss_of(impedance, reference):
    return float(return_loss.return_loss_db(return_loss.reflection(return_loss.port_voltage(impedance, reference))))


def test_a_matched_load_gives_a_very_large_return_loss():
    assert loss_of(50.0, 50.0) > 100
    assert loss_of(100.0, 100.0) > 100


def test_twice_the_reference_gives_9_54_db():
    assert loss_of(100.0, 50.0) == pytest.approx(20 * math.log10(3), abs=0.005)
    assert loss_of(100.0, 50.0) == pytest.approx(9.54, abs=0.005)
    # The differential reference port against 200 ohm
    assert loss_of(200.0, 100.0) == pytest.approx(9.54, abs=0.005)


def test_half_the_reference_gives_the_same_9_54_db():
    assert loss_of(25.0, 50.0) == pytest.approx(9.54, abs=0.005)


def test_an_open_gives_0_db():
    assert loss_of(math.inf, 50.0) == pytest.approx(0.0, abs=1e-9)


def test_a_short_gives_0_db():
    assert loss_of(0.0, 50.0) == pytest.approx(0.0, abs=1e-9)


def test_a_reactive_load_reflects_everything():
    assert loss_of(1j * 80.0, 50.0) == pytest.approx(0.0, abs=1e-9)


def test_the_reflection_has_the_sign_of_the_mismatch():
    assert return_loss.reflection(return_loss.port_voltage(100.0, 50.0)) == pytest.approx(1 / 3)
    assert return_loss.reflection(return_loss.port_voltage(25.0, 50.0)) == pytest.approx(-1 / 3)


def test_the_reflection_counts_from_the_emf():
    # An open port stands at the whole emf: 2 V of 2 V reflects fully, 2 V of 4 V is a match
    assert return_loss.reflection(2.0, emf=2.0) == pytest.approx(1.0)
    assert return_loss.reflection(2.0, emf=4.0) == pytest.approx(0.0)


def test_a_non_finite_reflection_fails():
    with pytest.raises(ValueError):
        return_loss.return_loss_db(np.array([0.5, np.nan]))


# worst of a band

def test_the_smallest_loss_in_the_band_is_picked_in_either_order():
    frequency = np.array([27.0e9, 28.0e9, 29.0e9, 30.0e9, 31.0e9])
    loss = np.array([1.0, 12.0, 15.0, 9.0, 2.0])
    assert return_loss.worst_in_band(frequency, loss, (28e9, 30e9)) == (9.0, 30.0e9)
    assert return_loss.worst_in_band(frequency[::-1], loss[::-1], (28e9, 30e9)) == (9.0, 30.0e9)
    loss = np.array([1.0, 8.0, 15.0, 11.0, 2.0])
    assert return_loss.worst_in_band(frequency, loss, (28e9, 30e9)) == (8.0, 28.0e9)
    assert return_loss.worst_in_band(frequency[::-1], loss[::-1], (28e9, 30e9)) == (8.0, 28.0e9)


def test_a_band_with_no_point_fails():
    with pytest.raises(ValueError, match="no point"):
        return_loss.worst_in_band(np.array([7.0e9, 7.5e9]), np.array([20.0, 18.0]), (28e9, 30e9))


def test_a_missing_loss_in_the_band_fails():
    with pytest.raises(ValueError, match="not a number"):
        return_loss.worst_in_band(np.array([28e9, 29e9, 30e9]), np.array([10.0, np.nan, 12.0]), (28e9, 30e9))


# ports of the deck

def test_the_load_and_the_reference_become_ports():
    lines = ["vcc vcc 0 1.5", "vref_p ref_source_p 0 sin(0 0.3 7e9)", "vref_n ref_source_n 0 sin(0 -0.3 7e9)",
             "rref_p ref_source_p ref_p 50", "rref_n ref_source_n ref_n 50", "rload out 0 50"]
    ported = return_loss.with_ports(lines)
    assert "rload out 0 50" not in ported
    assert "rport out_source out 50" in ported
    assert "vref_n ref_source_n 0 dc 0 ac 0 180" in ported
    assert "rref_p ref_source_p ref_p 50" in ported


def test_sources_without_a_load_fail():
    with pytest.raises(SystemExit):
        return_loss.with_ports(["vref_p ref_source_p 0 0", "vref_n ref_source_n 0 0"])
