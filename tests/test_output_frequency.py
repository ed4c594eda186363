import numpy as np
import pytest

from aucro.errors import MeasurementError
from aucro.phases import output_frequency_mhz

VDD = 1.8


def square(frequency_hz, stop_s, step_s=1e-12, delay_s=0.0):
    time = np.arange(0.0, stop_s, step_s)
    phase = ((time - delay_s) * frequency_hz) % 1.0
    return time, np.where(phase < 0.5, VDD, 0.0)


def test_frequency_of_a_square_wave():
    time, values = square(300e6, 20e-9, delay_s=0.3e-9)
    assert output_frequency_mhz(time, values, VDD) == pytest.approx(300.0, rel=1e-3)


def test_half_frequency_is_seen():
    time, values = square(150e6, 40e-9, delay_s=0.3e-9)
    assert output_frequency_mhz(time, values, VDD) == pytest.approx(150.0, rel=1e-3)


def test_edges_before_start_are_left_out():
    time = np.arange(0.0, 30e-9, 1e-12)
    fast = ((time * 600e6) % 1.0) < 0.5
    slow = ((time * 200e6) % 1.0) < 0.5
    values = np.where(time < 10e-9, fast, slow) * VDD
    assert output_frequency_mhz(time, values, VDD, start=10.5e-9) == pytest.approx(200.0, rel=1e-3)


def test_one_rise_fails():
    time, values = square(50e6, 12e-9, delay_s=1e-9)
    with pytest.raises(MeasurementError, match="at least 2"):
        output_frequency_mhz(time, values, VDD)


def test_small_swing_fails():
    time, values = square(300e6, 20e-9)
    with pytest.raises(MeasurementError):
        output_frequency_mhz(time, 0.4 + 0.5 * values / VDD, VDD)


def test_garbled_input_fails():
    time, values = square(300e6, 20e-9)
    values[100] = np.nan
    with pytest.raises(MeasurementError):
        output_frequency_mhz(time, values, VDD)
