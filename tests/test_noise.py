import math

import pytest

import make_cases
from aucro import MeasurementError
from aucro.noise import (phase_per_charge, phase_shift, pushing_gain, ring_term_dbc,
                         shared_term_dbc, total_dbc)

PERIOD = 1 / make_cases.FREQUENCY
THRESHOLD = make_cases.VDD / 2


def test_ring_term_hand_value():
    # 8 * 1e-24 * mean(9e26, 16e26) = 1e4, so L = 40 - 10 log10(2) - 20 log10(2 pi) - 120
    assert ring_term_dbc([3e13, 4e13], 1e-24, 1e6) == pytest.approx(-98.9737, abs=0.01)


def test_ring_term_scaling():
    base = ring_term_dbc([3e13, 4e13], 1e-24, 1e6)
    assert ring_term_dbc([3e13, 4e13], 2e-24, 1e6) - base == pytest.approx(3.0103, abs=0.001)
    assert ring_term_dbc([3e13, 4e13], 1e-24, 2e6) - base == pytest.approx(-6.0206, abs=0.001)
    assert ring_term_dbc([3e13, 4e13], 1e-24, 1e6, stages=4) - base == pytest.approx(-3.0103, abs=0.001)
    assert ring_term_dbc([-3e13, -4e13], 1e-24, 1e6) == pytest.approx(base, abs=1e-9)


def test_shared_term_hand_value():
    # (300)^2 * 0.64 * 1e-16 / 2 = 2.88e-12
    assert shared_term_dbc(300e6, 1e6, 0.8, 1e-22, 1e-3) == pytest.approx(-115.406, abs=0.01)
    assert shared_term_dbc(300e6, 1e6, 1.6, 1e-22, 1e-3) == pytest.approx(-109.385, abs=0.01)


@pytest.mark.parametrize("exponent", [0.7, -0.5])
def test_pushing_gain_of_power_law(exponent):
    epsilon = 0.1
    gain = pushing_gain((1 - epsilon) ** exponent, (1 + epsilon) ** exponent, epsilon)
    assert gain == pytest.approx(exponent, rel=1e-9)


@pytest.mark.parametrize("terms", [(-100.0, -110.0), (-110.0, -100.0)])
def test_total_of_unequal_terms(terms):
    assert total_dbc(*terms) == pytest.approx(-99.5861, abs=0.001)


def test_total_of_equal_terms():
    assert total_dbc(-100.0, -100.0) == pytest.approx(-96.9897, abs=0.001)
    assert total_dbc(-120.0) == pytest.approx(-120.0, abs=1e-12)


@pytest.mark.parametrize("jump, expected", [(0.02, 2 * math.pi * 0.02), (-0.01, -2 * math.pi * 0.01)])
def test_phase_shift_sign_and_size(jump, expected):
    time_ref, ref = make_cases.single_output(seed=3)
    time_pert, pert = make_cases.single_output(jump_time=6 * PERIOD, jump_cycles=jump, seed=4)
    dphi = phase_shift(time_ref, ref, time_pert, pert, THRESHOLD, after=11 * PERIOD)
    assert dphi == pytest.approx(expected, abs=1e-4)
    assert phase_per_charge(dphi, 2e-15) == pytest.approx(expected / 2e-15, rel=2e-3)


def test_phase_shift_needs_edges():
    time, values = make_cases.single_output()
    with pytest.raises(MeasurementError, match="3 rising edges after"):
        phase_shift(time, values, time, values, THRESHOLD, after=16.6 * PERIOD)


def test_phase_shift_rejects_nan():
    time, values = make_cases.single_output()
    broken = values.copy()
    broken[50] = math.nan
    with pytest.raises(MeasurementError, match="perturbed run"):
        phase_shift(time, values, time, broken, THRESHOLD, after=5 * PERIOD)


@pytest.mark.parametrize("call", [
    lambda: ring_term_dbc([], 1e-24),
    lambda: ring_term_dbc([1e13], -1e-24),
    lambda: ring_term_dbc([0.0], 1e-24),
    lambda: shared_term_dbc(300e6, 1e6, 0.0, 1e-22, 1e-3),
    lambda: pushing_gain(1.0, 1.1, 1.5),
    lambda: phase_per_charge(0.1, 0.0),
    lambda: total_dbc(),
    lambda: total_dbc(-100.0, math.nan),
])
def test_bad_arguments_raise(call):
    with pytest.raises(ValueError):
        call()
