import numpy as np
import pytest

from aucro import MeasurementError
from aucro.blocks import gain_and_hysteresis, model_frequency, stage_delay, transfer_width


def edges(delay, vdd=1.8, input_at=1.2e-9, rising_input=True):
    """An input crossing mid-supply at input_at and an inverted output crossing delay later."""
    time = np.linspace(0, 4e-9, 4001)
    slope = 4e9
    up = np.clip((time - input_at) * slope + vdd / 2, 0, vdd)
    late = np.clip((time - input_at - delay) * slope + vdd / 2, 0, vdd)
    if rising_input:
        return time, up, vdd - late
    return time, vdd - up, late


@pytest.mark.parametrize("rising_input", [True, False])
@pytest.mark.parametrize("delay", [150e-12, 420e-12])
def test_delay_of_an_inverting_stage(delay, rising_input):
    time, inputs, outputs = edges(delay, rising_input=rising_input)
    assert stage_delay(time, inputs, outputs, 1.8, after=1e-9) == pytest.approx(delay, abs=1e-13)


def test_an_output_in_phase_with_its_input_fails():
    time, inputs, outputs = edges(300e-12)
    with pytest.raises(MeasurementError, match="same way"):
        stage_delay(time, inputs, 1.8 - outputs, 1.8, after=1e-9)


def test_an_output_that_never_answers_fails():
    time, inputs, _ = edges(300e-12)
    with pytest.raises(MeasurementError, match="output does not cross"):
        stage_delay(time, inputs, np.full_like(time, 1.8), 1.8, after=1e-9)


def test_garbled_delay_input_fails():
    time, inputs, outputs = edges(300e-12)
    outputs[10] = np.inf
    with pytest.raises(MeasurementError, match="not finite"):
        stage_delay(time, inputs, outputs, 1.8)
    with pytest.raises(MeasurementError, match="equal length"):
        stage_delay(time, inputs[:-1], outputs, 1.8)


def test_tanh_transfer_gives_its_width_and_centre():
    inputs = np.linspace(0, 2.0, 2001)
    currents = 40e-6 * np.tanh((inputs - 0.9) / 0.2)
    width, centre = transfer_width(inputs, currents)
    assert width == pytest.approx(0.2, rel=5e-3)
    assert centre == pytest.approx(0.9, abs=1e-3)


def test_falling_transfer_is_read_the_same():
    inputs = np.linspace(0, 1.6, 1601)
    width, centre = transfer_width(inputs, -np.tanh((inputs - 0.9) / 0.1))
    assert width == pytest.approx(0.1, rel=2e-3)
    assert centre == pytest.approx(0.9, abs=1e-3)


def test_flat_transfer_fails():
    with pytest.raises(MeasurementError, match="does not change"):
        transfer_width(np.linspace(0, 1, 10), np.ones(10))


def test_gain_and_hysteresis_of_symmetric_edges():
    delays = {("fall", "help"): 200e-12, ("rise", "help"): 200e-12,
              ("fall", "fight"): 400e-12, ("rise", "fight"): 400e-12}
    k, alpha, d = gain_and_hysteresis(delays, 1.8)
    # 1 / (K (1 - alpha)) = 400 ps and 1 / (K (1 + alpha)) = 200 ps
    assert k == pytest.approx(3.75e9)
    assert alpha == pytest.approx(1 / 3)
    assert d == pytest.approx(1.8 * 2)


def test_unequal_edges_are_averaged_in_either_order():
    delays = {("fall", "help"): 200e-12, ("rise", "help"): 200e-12,
              ("fall", "fight"): 300e-12, ("rise", "fight"): 500e-12}
    swapped = dict(delays)
    swapped["fall", "fight"], swapped["rise", "fight"] = 500e-12, 300e-12
    k, alpha, _ = gain_and_hysteresis(delays, 1.8)
    assert (k, alpha) == pytest.approx(gain_and_hysteresis(swapped, 1.8)[:2])
    assert 1 / (k * (1 - alpha)) == pytest.approx(400e-12)


def test_a_missing_or_reversed_delay_fails():
    delays = {("fall", "help"): 400e-12, ("rise", "help"): 400e-12,
              ("fall", "fight"): 200e-12, ("rise", "fight"): 200e-12}
    with pytest.raises(MeasurementError, match="does not slow"):
        gain_and_hysteresis(delays, 1.8)
    del delays["rise", "fight"]
    with pytest.raises(MeasurementError, match="rise/fight"):
        gain_and_hysteresis(delays, 1.8)


def test_model_frequency_of_the_paper():
    # f = K Vsat / (2 (D + 2 Vsat)) with K = 2.4e9 /s, D = 2.4 V, Vsat = 0.9 V
    assert model_frequency(2.4e9, 2.4, 1.8) == pytest.approx(2.4e9 * 0.9 / 8.4)


def test_model_frequency_is_one_eighth_of_the_fought_rate():
    delays = {("fall", "help"): 250e-12, ("rise", "help"): 270e-12,
              ("fall", "fight"): 330e-12, ("rise", "fight"): 350e-12}
    k, _, d = gain_and_hysteresis(delays, 1.8)
    assert model_frequency(k, d, 1.8) == pytest.approx(1 / (8 * 340e-12))
