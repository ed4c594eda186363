import numpy as np
import pytest

import make_cases
from aucro import MeasurementError
from aucro.buffer import measure_buffer, measure_buffer_file

VDD = 1.8
PERIOD = 1 / 300e6
FIRST = PERIOD / 2
RESISTANCE = 3e3
LOAD = 15e-15


def trapezoid(time, low, high, level, up_at, down_at, rise, fall, period=PERIOD):
    """Periodic linear ramps between low and high that cross level rising at up_at and falling at down_at."""
    span = high - low
    begin = up_at - (level - low) / span * rise
    fall_begin = np.mod(down_at - (high - level) / span * fall - begin, period)
    phase = np.mod(time - begin, period)
    values = np.where(phase < rise, low + span * phase / rise, high)
    values = np.where((phase >= fall_begin) & (phase < fall_begin + fall),
                      high - span * (phase - fall_begin) / fall, values)
    return np.where(phase >= fall_begin + fall, low, values)


def bench_run(delay=300e-12, fall_delay=350e-12, rise=100e-12, fall=80e-12, input_cap=17e-15,
              current=50e-6, swapped=False, periods=4):
    time = np.arange(0.0, FIRST + (periods + 0.3) * PERIOD, 1e-12)
    low, high = 0.083 * VDD, 0.944 * VDD
    ramp = (high - low) / 2e9
    srcp = trapezoid(time, low, high, VDD / 2, FIRST, FIRST + PERIOD / 2, ramp, ramp)
    srcn = trapezoid(time, low, high, VDD / 2, FIRST + PERIOD / 2, FIRST, ramp, ramp)
    # inp takes exactly (LOAD + input_cap) times its swing through the resistance
    inp = srcp - RESISTANCE * (LOAD + input_cap) * np.gradient(srcp, time)

    # a linear pin edge spans 10 to 90 % in 0.8 of its whole time
    out = trapezoid(time, 0.0, VDD, VDD / 2, FIRST + delay, FIRST + PERIOD / 2 + fall_delay, rise / 0.8, fall / 0.8)
    if swapped:
        out = VDD - out
    supply = -current * (1 + 0.3 * np.sin(2 * np.pi * 4 / PERIOD * time))
    return time, {"v(srcp)": srcp, "v(srcn)": srcn, "v(inp)": inp, "v(inn)": VDD - inp,
                  "v(ph)": out, "i(vsupply)": supply}


def measure(time, columns, start=PERIOD):
    return measure_buffer(time, columns["v(srcp)"], columns["v(srcn)"], columns["v(inp)"], columns["v(ph)"],
                          columns["i(vsupply)"], VDD, start)


def test_known_buffer():
    result = measure(*bench_run())
    assert result.delay_ps == pytest.approx(300.0, abs=1.0)
    assert result.fall_delay_ps == pytest.approx(350.0, abs=1.0)
    assert result.rise_ps == pytest.approx(100.0, abs=1.0)
    assert result.fall_ps == pytest.approx(80.0, abs=1.0)
    # high for half a period plus the 50 ps that the fall lags more than the rise
    assert result.duty_err_pct == pytest.approx(50e-12 / PERIOD * 100, abs=0.03)
    assert result.idd_ua == pytest.approx(50.0, rel=0.01)
    assert result.input_cap_ff == pytest.approx(17.0, abs=0.2)
    assert result.cycles == 3


def test_figures_follow_the_waveform():
    result = measure(*bench_run(delay=150e-12, fall_delay=150e-12, rise=200e-12, input_cap=34e-15, current=100e-6))
    assert result.delay_ps == pytest.approx(150.0, abs=1.0)
    assert result.duty_err_pct == pytest.approx(0.0, abs=0.03)
    assert result.rise_ps == pytest.approx(200.0, abs=1.0)
    assert result.input_cap_ff == pytest.approx(34.0, abs=0.3)
    assert result.idd_ua == pytest.approx(100.0, rel=0.01)


def test_output_that_follows_inn_fails():
    with pytest.raises(MeasurementError, match="rises 0 times"):
        measure(*bench_run(swapped=True))


def test_too_few_periods_fail():
    with pytest.raises(MeasurementError, match="at least 2 needed"):
        measure(*bench_run(periods=2), start=2 * PERIOD)


def test_file_round_trip(tmp_path):
    time, columns = bench_run()
    path = tmp_path / "buffer.txt"
    make_cases.write_wrdata(path, time, columns)
    assert measure_buffer_file(path, VDD, PERIOD).delay_ps == pytest.approx(300.0, abs=1.0)


def test_missing_vector_fails(tmp_path):
    time, columns = bench_run()
    del columns["v(ph)"]
    path = tmp_path / "buffer.txt"
    make_cases.write_wrdata(path, time, columns)
    with pytest.raises(MeasurementError, match="missing vector v\\(ph\\)"):
        measure_buffer_file(path, VDD, PERIOD)


def test_garbled_file_fails(tmp_path):
    time, columns = bench_run()
    lines = make_cases.wrdata_text(time, columns).split("\n")
    lines[200] = lines[200].replace("e", "x", 1)
    path = tmp_path / "buffer.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="line 201"):
        measure_buffer_file(path, VDD, PERIOD)
