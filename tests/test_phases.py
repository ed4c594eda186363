import numpy as np
import pytest

import make_cases
from aucro import MeasurementError
from aucro.phases import measure_phases, window_mean

VDD = make_cases.VDD
PERIOD = 1 / make_cases.FREQUENCY


def outputs_of(columns):
    return [columns[f"v(ph{k})"] for k in range(8)]


def measure(start=0.0, cycles=None, current_sign=-1.0, **wave):
    time, columns = make_cases.eight_phase(**wave)
    return measure_phases(time, outputs_of(columns), VDD, start=start, cycles=cycles,
                          current=columns.get("i(vdd)"), current_sign=current_sign)


def offsets(**shifts):
    values = np.zeros(8)
    for name, shift in shifts.items():
        values[int(name[2:])] = shift
    return values


def test_clean_set():
    result = measure()
    assert result.f_mhz == pytest.approx(300.0, rel=1e-4)
    assert result.cycles == 11
    np.testing.assert_allclose(result.spacing_deg, 45.0, atol=0.01)
    np.testing.assert_allclose(result.duty_pct, 50.0, atol=0.01)
    assert result.spacing_err_deg < 0.01
    assert result.spacing_sigma_deg < 0.01
    assert result.duty_err_pct < 0.01
    assert result.idd_ma is None


def test_half_frequency():
    result = measure(frequency=150e6)
    assert result.f_mhz == pytest.approx(150.0, rel=1e-4)
    np.testing.assert_allclose(result.spacing_deg, 45.0, atol=0.01)


@pytest.mark.parametrize("shifted", [0, 3, 7])
def test_one_output_late(shifted):
    result = measure(offsets_deg=offsets(**{f"ph{shifted}": 3.0}))
    expected = np.full(8, 45.0)
    expected[shifted] += 3.0
    expected[(shifted + 1) % 8] -= 3.0
    np.testing.assert_allclose(result.spacing_deg, expected, atol=0.01)
    assert result.spacing_err_deg == pytest.approx(3.0, abs=0.01)
    assert result.spacing_sigma_deg == pytest.approx(1.5, abs=0.005)
    assert result.f_mhz == pytest.approx(300.0, rel=1e-4)


@pytest.mark.parametrize("shifts", [{"ph2": 3.0, "ph5": -2.0}, {"ph2": -2.0, "ph5": 3.0}])
def test_worst_spacing_in_both_orders(shifts):
    result = measure(offsets_deg=offsets(**shifts))
    assert result.spacing_err_deg == pytest.approx(3.0, abs=0.01)
    assert result.spacing_sigma_deg == pytest.approx(np.sqrt(26 / 8), abs=0.005)


def test_sigma_is_population_deviation():
    result = measure(offsets_deg=offsets(ph4=3.0))
    assert result.spacing_sigma_deg == pytest.approx(np.std(result.spacing_deg, ddof=0), rel=1e-12)
    assert result.spacing_sigma_deg < np.std(result.spacing_deg, ddof=1) - 0.05


@pytest.mark.parametrize("duties, worst", [
    ((53.0, 48.0), 1),
    ((48.0, 53.0), 6),
    ((47.0, 52.0), 1),
    ((52.0, 47.0), 6),
])
def test_worst_duty_in_both_orders(duties, worst):
    duty = np.full(8, 50.0)
    duty[1], duty[6] = duties
    result = measure(duty_pct=duty)
    np.testing.assert_allclose(result.duty_pct, duty, atol=0.01)
    assert result.duty_err_pct == pytest.approx(3.0, abs=0.01)
    assert np.argmax(np.abs(result.duty_pct - 50)) == worst
    np.testing.assert_allclose(result.spacing_deg, 45.0, atol=0.01)


def test_supply_current_mean_and_sign():
    result = measure(current=(1.5e-3, 0.4e-3))
    assert result.idd_ma == pytest.approx(1.5, rel=1e-3)

    time, columns = make_cases.eight_phase(current=(1.5e-3, 0.4e-3))
    drawn = measure_phases(time, outputs_of(columns), VDD, current=-columns["i(vdd)"],
                           current_sign=1.0)
    assert drawn.idd_ma == pytest.approx(1.5, rel=1e-3)


def test_supply_current_of_wrong_sign_fails():
    with pytest.raises(MeasurementError, match="positive draw"):
        measure(current=(1.5e-3, 0.4e-3), current_sign=1.0)


def test_window_mean_is_time_weighted():
    time = np.array([0.0, 0.1, 0.15, 0.9, 1.0])
    assert window_mean(time, 2 * time + 1, 0.05, 0.95) == pytest.approx(2.0, rel=1e-12)
    assert window_mean(time, np.where(time < 0.5, 0.0, 1.0), 0.0, 0.15) == 0.0


def test_last_cycles_only():
    result = measure(cycles=4)
    assert result.cycles == 4
    assert result.f_mhz == pytest.approx(300.0, rel=1e-4)


def test_swapped_outputs_fail():
    time, columns = make_cases.eight_phase()
    outputs = outputs_of(columns)
    outputs[2], outputs[3] = outputs[3], outputs[2]
    with pytest.raises(MeasurementError, match="ph3 rises before ph2"):
        measure_phases(time, outputs, VDD)


@pytest.mark.parametrize("level, message", [
    (VDD, "ph4 does not swing to ground"),
    (0.0, "ph4 does not swing to vdd"),
])
def test_stuck_output_fails(level, message):
    time, columns = make_cases.eight_phase()
    outputs = outputs_of(columns)
    outputs[4] = np.full_like(time, level)
    with pytest.raises(MeasurementError, match=message):
        measure_phases(time, outputs, VDD)


def test_weak_swing_fails():
    time, columns = make_cases.eight_phase()
    outputs = outputs_of(columns)
    outputs[1] = 0.25 + outputs[1] * (1.3 / VDD)
    with pytest.raises(MeasurementError, match="ph1 does not swing to ground"):
        measure_phases(time, outputs, VDD)


def test_spacing_outside_limit_fails():
    with pytest.raises(MeasurementError, match=r"spacing from ph2 to ph3 is (69\.99|70\.00)"):
        measure(offsets_deg=offsets(ph3=25.0))


def test_extra_edges_fail():
    time, columns = make_cases.eight_phase()
    _, fast = make_cases.eight_phase(frequency=2 * make_cases.FREQUENCY, stop=12 * PERIOD)
    outputs = outputs_of(columns)
    outputs[5] = fast["v(ph5)"]
    with pytest.raises(MeasurementError, match="ph5 rises 2 times"):
        measure_phases(time, outputs, VDD)


def test_too_few_periods_fail():
    with pytest.raises(MeasurementError, match="2 whole periods"):
        measure(start=9.2 * PERIOD)


def test_stopped_oscillation_fails():
    time, columns = make_cases.eight_phase()
    outputs = [np.where(time < 7 * PERIOD, values, 0.0) for values in outputs_of(columns)]
    with pytest.raises(MeasurementError, match="stops rising"):
        measure_phases(time, outputs, VDD)


def test_nan_sample_fails():
    time, columns = make_cases.eight_phase()
    outputs = outputs_of(columns)
    outputs[6] = outputs[6].copy()
    outputs[6][100] = np.nan
    with pytest.raises(MeasurementError, match="ph6 holds NaN"):
        measure_phases(time, outputs, VDD)


def test_seven_outputs_fail():
    time, columns = make_cases.eight_phase()
    with pytest.raises(MeasurementError, match="expected 8 outputs"):
        measure_phases(time, outputs_of(columns)[:7], VDD)
