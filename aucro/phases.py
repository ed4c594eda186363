"""Frequency, phase spacing, duty and supply current of the eight outputs."""

from dataclasses import dataclass

import numpy as np

from .edges import falling_edges, rising_edges
from .errors import MeasurementError

PHASES = 8
NOMINAL_DEG = 360.0 / PHASES
SPACING_LIMIT_DEG = 22.5
SWING_FRACTION = 0.1
MIN_CYCLES = 3
PHASE_NAMES = tuple(f"ph{k}" for k in range(PHASES))


def phase_vectors(template="v(ph{})"):
    """wrdata vector names of ph0..ph7, from a template with one {} for the index."""
    try:
        vectors = [template.format(k) for k in range(PHASES)]
    except (IndexError, KeyError, ValueError):
        raise ValueError(f"output template {template!r} must hold one {{}} for the index") from None
    if len(set(vectors)) != PHASES:
        raise ValueError(f"output template {template!r} must hold one {{}} for the index")
    return vectors


@dataclass(frozen=True)
class PhaseResult:
    """Figures of one eight-phase measurement.

    spacing_deg[k] is the rise of ph[k] minus the rise of ph[k-1] in degrees
    of the local period, so spacing_deg[0] runs from ph7 to the next ph0.
    duty_pct[k] is the high time of ph[k] over its period in %.
    """

    f_mhz: float
    spacing_deg: np.ndarray
    duty_pct: np.ndarray
    spacing_err_deg: float
    spacing_sigma_deg: float
    duty_err_pct: float
    cycles: int
    idd_ma: float | None = None

    def figures(self):
        """Figures as an ordered dict name -> value, in the order the CLI prints them."""
        figures = {
            "f_mhz": self.f_mhz,
            "spacing_err_deg": self.spacing_err_deg,
            "spacing_sigma_deg": self.spacing_sigma_deg,
            "duty_err_pct": self.duty_err_pct,
        }
        if self.idd_ma is not None:
            figures["idd_ma"] = self.idd_ma
        figures["cycles"] = self.cycles
        for k, value in enumerate(self.spacing_deg):
            figures[f"spacing{k}_deg"] = float(value)
        for k, value in enumerate(self.duty_pct):
            figures[f"duty{k}_pct"] = float(value)
        return figures


def measure_phases(time, outputs, vdd, start=0.0, cycles=None, current=None,
                   current_sign=-1.0, names=PHASE_NAMES, min_cycles=MIN_CYCLES):
    """Measure the eight outputs over whole ph0 periods after start.

    time is in s, outputs holds the eight voltages ph0..ph7 in V, vdd in V and
    start in s. All whole ph0 periods after start are used, or only the last
    cycles of them when cycles is given. f_mhz is the mean ph0 frequency over
    those periods and every spacing and duty is averaged over them.
    spacing_sigma_deg is the population standard deviation (ddof = 0) of the
    eight mean spacings. current is an optional supply current in A on the same
    time points, and idd_ma is its time-weighted mean in mA times current_sign.
    ngspice reports the current of a voltage source that delivers power as
    negative, so the default sign of -1 gives a positive idd_ma for i(vdd).

    Before any figure is made, every output must swing below 10 % and above
    90 % of vdd, rise exactly once per ph0 period in the order ph0..ph7 and
    keep every spacing within 45 +/- 22.5 deg. Otherwise MeasurementError
    names the output and the fault.
    """
    time, outputs = check_arrays(time, outputs, names)
    vdd = check_vdd(vdd)
    if min_cycles < 2:
        raise ValueError("min_cycles must be at least 2")
    if cycles is not None and cycles < min_cycles:
        raise ValueError(f"cycles must be at least {min_cycles}")
    threshold = vdd / 2

    # swing and whole periods
    check_swing(time, outputs, names, vdd, start, time[-1])
    rises = [rising_edges(time, values, threshold) for values in outputs]
    starts = rises[0][rises[0] >= start]
    if len(starts) - 1 < min_cycles:
        raise MeasurementError(
            f"{names[0]} has {max(len(starts) - 1, 0)} whole periods after {start * 1e9:.3f} ns, "
            f"at least {min_cycles} needed"
        )
    check_tail(starts, time[-1], names[0])
    if cycles is not None:
        if len(starts) - 1 < cycles:
            raise MeasurementError(
                f"{names[0]} has {len(starts) - 1} whole periods after {start * 1e9:.3f} ns, "
                f"{cycles} requested"
            )
        starts = starts[-(cycles + 1):]
    check_swing(time, outputs, names, vdd, starts[0], starts[-1])

    # order and spacing of every period
    spacing, faults = cycle_spacings(starts, rises, names, SPACING_LIMIT_DEG)
    for fault in faults:
        if fault:
            raise MeasurementError(fault)

    # figures
    duty = np.array([
        _duty(rises[k], falling_edges(time, outputs[k], threshold), starts, names[k])
        for k in range(PHASES)
    ])
    mean_spacing = spacing.mean(axis=0)

    idd_ma = None
    if current is not None:
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise MeasurementError("supply current must be finite and sampled on the time points")
        idd_ma = current_sign * window_mean(time, current, starts[0], starts[-1]) * 1e3
        if not idd_ma > 0:
            raise MeasurementError(
                f"mean supply current is {idd_ma:.6f} mA with sign {current_sign:+g}, "
                "expected a positive draw (check the vector and its sign)"
            )

    return PhaseResult(
        f_mhz=float((len(starts) - 1) / (starts[-1] - starts[0]) * 1e-6),
        spacing_deg=mean_spacing,
        duty_pct=duty,
        spacing_err_deg=float(np.max(np.abs(mean_spacing - NOMINAL_DEG))),
        spacing_sigma_deg=float(np.std(mean_spacing)),
        duty_err_pct=float(np.max(np.abs(duty - 50.0))),
        cycles=len(starts) - 1,
        idd_ma=idd_ma,
    )


def cycle_spacings(starts, rises, names, limit_deg):
    """Spacings of every ph0 period and the first fault found in each.

    starts holds the ph0 rising edges (s) that bound the periods and rises the
    rising edges (s) of ph0..ph7. Returns (spacing, faults): spacing is an
    array (periods, 8) in degrees of each period, laid out as in PhaseResult,
    and faults a list with one message per period, None when the period has
    one rise of every output, in order, with every spacing within
    45 +/- limit_deg.
    """
    count = len(starts) - 1
    edges = np.full((count, PHASES), np.nan)
    edges[:, 0] = starts[:-1]
    hits = np.ones((count, PHASES), dtype=int)
    for k in range(1, PHASES):
        inside = rises[k][(rises[k] >= starts[0]) & (rises[k] < starts[-1])]
        period = np.searchsorted(starts, inside, side="right") - 1
        hits[:, k] = np.bincount(period, minlength=count)
        once = hits[period, k] == 1
        edges[period[once], k] = inside[once]

    closed = np.column_stack([edges, starts[1:]])
    periods = np.diff(starts)
    spacing = np.roll(np.diff(closed, axis=1), 1, axis=1) / periods[:, None] * 360.0

    faults = []
    for index in range(count):
        faults.append(_cycle_fault(starts[index], hits[index], spacing[index], names, limit_deg))
    return spacing, faults


def _cycle_fault(start, hits, spacing, names, limit_deg):
    where = f"in the period from {start * 1e9:.3f} ns"
    for k in range(1, PHASES):
        if hits[k] != 1:
            return f"{names[k]} rises {hits[k]} times {where}, expected once"
    for k in range(1, PHASES):
        if spacing[k] <= 0:
            return f"{names[k]} rises before {names[k - 1]} {where}, order must be ph0..ph7"
    for k in list(range(1, PHASES)) + [0]:
        if abs(spacing[k] - NOMINAL_DEG) > limit_deg:
            return (
                f"spacing from {names[k - 1]} to {names[k]} is {spacing[k]:.3f} deg {where}, "
                f"outside {NOMINAL_DEG:g} +/- {limit_deg:g} deg"
            )
    return None


def _duty(rises, falls, starts, name):
    rises = rises[(rises >= starts[0]) & (rises <= starts[-1])]
    following = np.searchsorted(falls, rises[1:])
    first = np.searchsorted(falls, rises[:-1], side="right")
    wrong = np.flatnonzero(following - first != 1)
    if len(wrong):
        index = wrong[0]
        raise MeasurementError(
            f"{name} falls {following[index] - first[index]} times between its rises at "
            f"{rises[index] * 1e9:.3f} ns and {rises[index + 1] * 1e9:.3f} ns, expected once"
        )
    high = falls[first] - rises[:-1]
    return float(np.mean(high / np.diff(rises)) * 100.0)


def check_arrays(time, outputs, names=PHASE_NAMES, count=PHASES):
    """Return time and the count outputs (eight by default) as float arrays after shape and NaN checks."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time must be a 1-D array of at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be finite and strictly increasing")
    if len(outputs) != count or len(names) != count:
        raise MeasurementError(f"expected {count} outputs, got {len(outputs)}")
    arrays = []
    for name, values in zip(names, outputs):
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise MeasurementError(f"{name} has {values.size} points, time has {time.size}")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} holds NaN or infinite values")
        arrays.append(values)
    return time, arrays


def check_swing(time, outputs, names, vdd, start, stop):
    """Raise unless every output goes below 10 % and above 90 % of vdd (V) between start and stop (s)."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(
            f"fewer than two time points between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns"
        )
    span = f"between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns"
    for name, values in zip(names, outputs):
        low, high = values[inside].min(), values[inside].max()
        if not low < SWING_FRACTION * vdd:
            raise MeasurementError(
                f"{name} does not swing to ground {span}: minimum {low:.3f} V, "
                f"limit {SWING_FRACTION * vdd:.3f} V"
            )
        if not high > (1 - SWING_FRACTION) * vdd:
            raise MeasurementError(
                f"{name} does not swing to vdd {span}: maximum {high:.3f} V, "
                f"limit {(1 - SWING_FRACTION) * vdd:.3f} V"
            )


def check_tail(starts, end, name):
    """Raise when the last rise of name comes over two mean periods before the end (s)."""
    # An oscillator that dies late in the run still shows good whole periods
    # before it stops, so the quiet tail is checked on its own.
    period = (starts[-1] - starts[0]) / (len(starts) - 1)
    if end - starts[-1] > 2 * period:
        raise MeasurementError(
            f"{name} stops rising at {starts[-1] * 1e9:.3f} ns, {(end - starts[-1]) * 1e9:.3f} ns "
            "before the end of the run"
        )


def window_mean(time, values, start, stop):
    """Time-weighted mean of values between start and stop (s), trapezoidal."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([
        [np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]
    ])
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return float(area / (stop - start))


def check_vdd(vdd):
    """Return vdd (V) as a float, raising unless it is positive and finite."""
    vdd = float(vdd)
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"vdd must be a positive voltage, got {vdd}")
    return vdd


def output_frequency_mhz(time, values, vdd, start=0.0, name="ph0"):
    """Mean frequency of one output over its whole periods after start, in MHz.

    A quick figure for trim searches, which judges neither order nor spacing.
    The output must swing below 10 % and above 90 % of vdd after start and
    rise at least twice there.
    """
    time, (values,) = check_arrays(time, [values], (name,), count=1)
    vdd = check_vdd(vdd)
    check_swing(time, [values], (name,), vdd, start, time[-1])
    rises = rising_edges(time, values, vdd / 2)
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasurementError(f"{name} rises {len(rises)} times after {start * 1e9:.3f} ns, at least 2 needed")
    return float((len(rises) - 1) / (rises[-1] - rises[0]) * 1e-6)
