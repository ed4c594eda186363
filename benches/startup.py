#!/usr/bin/env python3
"""startup bench: enable from cleared and skewed states, and a supply ramp with en high."""

import sys
from pathlib import Path

import numpy as np

from aucro.bench import BenchError, cpu_seconds, main, simulate, trim_values
from aucro.measure import phases
from aucro.phases import measure_phases, phase_vectors
from aucro.settle import cycle_frequency_error_pct, settle_time_ns
from aucro.wrdata import read_wrdata

DECK = Path(__file__).with_name("startup.sp")
OSC = Path(__file__).with_name("osc.sp")
ENABLE_S = 10e-12
RUN_NS = 90
RAMP_NS = 20
RAMP_RUN_NS = 130
INITIAL_TOLERANCE_V = 0.01

# Every period from 50 ns after en is held against a run of the same codes
# that began with the bias at its operating point.
FREQUENCY_FROM_NS = 50
STEADY_NS = 50
STEADY_START_NS = 12
LINE_TOLERANCE = 0.01
RING = [f"v(xdut.n{i})" for i in range(8)]
LINES = ["v(xdut.icoarse)", "v(xdut.xcore.vpc)", "v(xdut.ifine)"]

# The cleared start uses the lowest DAC currents, which charge the gate lines
# slowest. The skewed start uses the highest loop and lowest latch current,
# where the static latched pattern is held hardest. Code 0 runs near 115 MHz
# at the slow corner, so the runs leave room for five settled periods.
CLEARED = dict(coarse=0, fine=0)
SKEWED = dict(coarse=31, fine=0)


def load(output):
    time, columns = read_wrdata(output, phase_vectors() + RING + LINES + ["v(xdut.run)"])
    return time, columns


def check_initial(time, columns, expected, vdd, label):
    """The first time point must hold the .ic values, or the start was not the one asked for."""
    for name, value in zip(RING, expected):
        if abs(columns[name][0] - value * vdd) > INITIAL_TOLERANCE_V:
            raise BenchError(f"{label} start: {name} is {columns[name][0]:.3f} V at t = 0, "
                             f"{value * vdd:.3f} V expected")


def line_settle_ns(time, columns, period):
    """Time from en until every starving gate line, averaged over one period, stays within 1 %."""
    worst = 0.0
    for name in LINES:
        values = columns[name]
        grid = np.arange(time[0], time[-1], period / 64)
        resampled = np.interp(grid, time, values)
        width = 64
        averaged = np.convolve(resampled, np.ones(width) / width, mode="valid")
        centres = grid[width // 2: width // 2 + len(averaged)]
        final = averaged[-1]
        outside = np.nonzero(np.abs(averaged - final) > LINE_TOLERANCE * abs(final))[0]
        if len(outside) and centres[outside[-1]] > time[-1] - 5 * period:
            raise BenchError(f"{name} has not settled within 1 % by the end of the run")
        when = centres[outside[-1]] if len(outside) else time[0]
        worst = max(worst, when - ENABLE_S)
    return worst * 1e9


def run_delay_ns(time, columns, vdd):
    run = columns["v(xdut.run)"]
    high = np.nonzero(run > vdd / 2)[0]
    if not len(high):
        raise BenchError("run never rises")
    return (time[high[0]] - ENABLE_S) * 1e9


def steady_mhz(environment, name, trim):
    output = simulate(OSC, environment, name, {**trim_values(trim["coarse"], trim["fine"]),
                                               "tstop": f"{STEADY_NS}n"})
    return phases(output, environment.vdd, STEADY_START_NS * 1e-9).f_mhz


def start(environment, name, trim, skew):
    output = simulate(DECK, environment, name,
                      {**trim_values(trim["coarse"], trim["fine"]), "tstop": f"{RUN_NS}n",
                       "skew": skew, "ten": f"{ENABLE_S}"})
    time, columns = load(output)
    expected = [skew if i % 2 else 0 for i in range(8)]
    check_initial(time, columns, expected, environment.vdd, name)
    outputs = [columns[vector] for vector in phase_vectors()]
    settle = settle_time_ns(time, outputs, environment.vdd, enable=ENABLE_S)
    period = 1e-6 / measure_phases(time, outputs, environment.vdd, start=time[-1] * 0.6).f_mhz
    steady = steady_mhz(environment, f"{name}_steady", trim)
    error = cycle_frequency_error_pct(time, outputs[0], environment.vdd, steady, ENABLE_S + FREQUENCY_FROM_NS * 1e-9)
    return settle, line_settle_ns(time, columns, period), run_delay_ns(time, columns, environment.vdd), error


def ramp(environment):
    output = simulate(DECK, environment, "ramp",
                      {**trim_values(CLEARED["coarse"], CLEARED["fine"]), "tstop": f"{RAMP_RUN_NS}n",
                       "ramp_from": 0, "tramp": f"{RAMP_NS}n", "en_from": 0, "ten": "1p",
                       "tedge": f"{RAMP_NS}n"})
    time, columns = load(output)
    check_initial(time, columns, [0] * 8, environment.vdd, "ramp")
    outputs = [columns[vector] for vector in phase_vectors()]
    return settle_time_ns(time, outputs, environment.vdd)


def startup(environment):
    cleared, cleared_lines, cleared_run, cleared_error = start(environment, "cleared", CLEARED, 0)
    skewed, skewed_lines, skewed_run, skewed_error = start(environment, "skewed", SKEWED, 1)
    ramped = ramp(environment)
    return {
        "settle_ns": max(cleared, skewed),
        "settle_cleared_ns": cleared,
        "settle_skewed_ns": skewed,
        "settle_ramp_ns": ramped,
        "line_settle_ns": max(cleared_lines, skewed_lines),
        "run_delay_ns": max(cleared_run, skewed_run),
        "freq_error_pct": max(cleared_error, skewed_error),
        "freq_error_cleared_pct": cleared_error,
        "freq_error_skewed_pct": skewed_error,
        "cpu_s": cpu_seconds(),
    }


if __name__ == "__main__":
    sys.exit(main(startup))
