"""Arithmetic of the phase-noise estimate"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import phase_noise as pn  # noqa: E402

REFERENCE = pn.s_phi_from_dbc(-140.0)


def test_dbc_and_s_phi_convert_both_ways():
    assert REFERENCE == pytest.approx(2e-14)
    assert pn.dbc_from_s_phi(REFERENCE) == pytest.approx(-140.0)
    with pytest.raises(ValueError):
        pn.dbc_from_s_phi(0.0)


def test_additive_noise_on_a_carrier():
    assert pn.additive_s_phi(1e-22, 1e-3) == pytest.approx(2e-16)
    assert pn.additive_s_phi(1e-22, 2e-3) == pytest.approx(0.5e-16)
    for noise, carrier in ((1e-22, 0.0), (-1e-22, 1e-3)):
        with pytest.raises(ValueError):
            pn.additive_s_phi(noise, carrier)


def test_leeson_falls_as_the_square_of_the_offset():
    near = pn.leeson_s_phi(1e-22, 1e-3, 15e9, 10.0, 1e6)
    assert near == pytest.approx(2e-16 * 750 ** 2)
    assert pn.leeson_s_phi(1e-22, 1e-3, 15e9, 10.0, 2e6) == pytest.approx(near / 4)
    assert pn.leeson_s_phi(1e-22, 1e-3, 15e9, 20.0, 1e6) == pytest.approx(near / 4)


def test_lock_passes_the_injection_inside_and_the_free_noise_outside():
    assert pn.locked_s_phi(1.0, 5.0, 200e6, 1e3) == pytest.approx(1.0, rel=1e-9)
    assert pn.locked_s_phi(1.0, 5.0, 1e3, 200e6) == pytest.approx(5.0, rel=1e-9)
    assert pn.locked_s_phi(1.0, 5.0, 1e6, 1e6) == pytest.approx(3.0)


def test_excess_of_an_ideal_quadrupler_is_twelve_db():
    assert pn.excess(REFERENCE, 0.0, 0.0, 200e6, 1e6) == pytest.approx(20 * math.log10(4), abs=1e-3)
    # a doubler as noisy as the doubled reference doubles the injection's noise: 3 dB more
    assert pn.excess(REFERENCE, 4 * REFERENCE, 0.0, 200e6, 1e6) == pytest.approx(20 * math.log10(4) + 10 * math.log10(2), abs=1e-3)


def test_reference_at_the_limit_gives_the_limit():
    doubler, free = 1e-15, 1e-10
    at = pn.reference_at_limit(doubler, free, 230e6, 1e6)
    assert pn.excess(at, doubler, free, 230e6, 1e6) == pytest.approx(pn.LIMIT_DB)
    assert pn.excess(10 * at, doubler, free, 230e6, 1e6) < pn.LIMIT_DB < pn.excess(at / 10, doubler, free, 230e6, 1e6)
    with pytest.raises(ValueError):
        pn.reference_at_limit(doubler, free, 230e6, 1e6, limit_db=10.0)
