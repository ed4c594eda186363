import numpy as np
import pytest

import make_cases
from aucro import MeasurementError
from aucro.settle import cycle_frequency_error_pct, settle_time_ns

VDD = make_cases.VDD
PERIOD_NS = 1e9 / make_cases.FREQUENCY
OFFSETS = [0.0, 10.0, -8.0, 6.0, -10.0, 8.0, -6.0, 4.0]
DECAY_NS = 6.0


def outputs_of(columns):
    return [columns[f"v(ph{k})"] for k in range(8)]


def start_up(stop_ns=50.0, offsets=OFFSETS, decay_ns=DECAY_NS):
    return make_cases.eight_phase(stop=stop_ns * 1e-9, step=8e-12, offsets_deg=offsets,
                                  decay=decay_ns * 1e-9 if decay_ns else None)


def truth_ns(tolerance_deg):
    worst = np.max(np.abs(np.diff(OFFSETS + OFFSETS[:1])))
    return DECAY_NS * np.log(worst / tolerance_deg)


@pytest.mark.parametrize("tolerance_deg", [2.0, 4.0])
def test_settles_at_known_time(tolerance_deg):
    time, columns = start_up()
    settle_ns = settle_time_ns(time, outputs_of(columns), VDD, tolerance_deg=tolerance_deg)
    assert abs(settle_ns - truth_ns(tolerance_deg)) < PERIOD_NS
    assert (settle_ns / PERIOD_NS - 0.5) == pytest.approx(round(settle_ns / PERIOD_NS - 0.5), abs=1e-3)


def test_late_fault_moves_settle_time():
    time, columns = start_up(stop_ns=40.0, offsets=None, decay_ns=None)
    outputs = outputs_of(columns)
    dip = (time > 6.1 * PERIOD_NS * 1e-9) & (time < 6.15 * PERIOD_NS * 1e-9)
    outputs[3] = np.where(dip, 0.0, outputs[3])
    assert settle_time_ns(time, outputs, VDD) == pytest.approx(6.5 * PERIOD_NS, abs=0.01)


def test_enable_time_is_subtracted():
    time, columns = start_up()
    base = settle_time_ns(time, outputs_of(columns), VDD)
    assert settle_time_ns(time, outputs_of(columns), VDD, enable=1e-9) == pytest.approx(base - 1.0, abs=1e-9)


def test_never_settles():
    time, columns = start_up(offsets=[0, 0, 0, 3.0, 0, 0, 0, 0], decay_ns=None)
    with pytest.raises(MeasurementError, match="never settle.*ph2 to ph3 is 48"):
        settle_time_ns(time, outputs_of(columns), VDD)


def test_settles_too_late():
    time, columns = start_up(stop_ns=15.0 + 3.5 * PERIOD_NS)
    with pytest.raises(MeasurementError, match="only 3 settled periods"):
        settle_time_ns(time, outputs_of(columns), VDD)
    assert settle_time_ns(time, outputs_of(columns), VDD, min_cycles=3) == pytest.approx(15.0, abs=0.01)


def test_no_oscillation():
    time, columns = start_up()
    outputs = [np.zeros_like(time) for _ in range(8)]
    with pytest.raises(MeasurementError, match="0 whole periods"):
        settle_time_ns(time, outputs, VDD)


def test_oscillation_that_stops():
    time, columns = start_up()
    outputs = [np.where(time < 40e-9, values, 0.0) for values in outputs_of(columns)]
    with pytest.raises(MeasurementError, match="stops rising"):
        settle_time_ns(time, outputs, VDD)


def test_weak_swing_after_settling():
    time, columns = start_up()
    outputs = outputs_of(columns)
    outputs[7] = 0.9 + (outputs[7] - 0.9) * 0.5
    with pytest.raises(MeasurementError, match="ph7 does not swing to ground"):
        settle_time_ns(time, outputs, VDD)


def chirped_output(slow_from_ns, slow_pct, stop_ns=60.0):
    """ph0 at 300 MHz whose frequency falls by slow_pct from slow_from_ns on."""
    time = make_cases.time_grid(stop_ns * 1e-9, 5e-12, seed=5)
    frequency = np.where(time < slow_from_ns * 1e-9, make_cases.FREQUENCY,
                         make_cases.FREQUENCY * (1 - slow_pct / 100))
    position = np.concatenate([[0.0], np.cumsum(np.diff(time) * frequency[:-1])]) - 0.5
    width = 60e-12 / (2 * np.arctanh(0.8)) * make_cases.FREQUENCY
    return time, VDD * make_cases.square(position, 0.5, width)


def test_cycle_frequency_error_of_a_late_slowdown():
    time, values = chirped_output(slow_from_ns=40.0, slow_pct=2.0)
    steady = make_cases.FREQUENCY * 1e-6
    assert cycle_frequency_error_pct(time, values, VDD, steady, start=10e-9) == pytest.approx(2.0, abs=0.02)
    # before the slowdown every period is at the steady frequency
    assert cycle_frequency_error_pct(time[time < 39e-9], values[time < 39e-9], VDD, steady, start=10e-9) \
        == pytest.approx(0.0, abs=0.02)
    # errors of both signs count
    assert cycle_frequency_error_pct(time, values, VDD, steady * 0.99, start=10e-9) == pytest.approx(1.0, abs=0.03)
    assert cycle_frequency_error_pct(time, values, VDD, steady * 1.01, start=45e-9) == pytest.approx(2.97, abs=0.03)


def test_cycle_frequency_error_faults():
    time, values = chirped_output(slow_from_ns=40.0, slow_pct=2.0, stop_ns=20.0)
    steady = make_cases.FREQUENCY * 1e-6
    with pytest.raises(MeasurementError, match="whole periods"):
        cycle_frequency_error_pct(time, values, VDD, steady, start=15e-9)
    with pytest.raises(ValueError, match="steady_mhz"):
        cycle_frequency_error_pct(time, values, VDD, 0.0, start=1e-9)
    with pytest.raises(MeasurementError):
        cycle_frequency_error_pct(time, values * 0.5, VDD, steady, start=1e-9)
    with pytest.raises(MeasurementError):
        cycle_frequency_error_pct(time, np.where(time > 10e-9, np.nan, values), VDD, steady, start=1e-9)
