"""Duty, edges, delay, current and input charge of one buffer driven by two mirrored ramps."""

from dataclasses import dataclass

import numpy as np

from .edges import falling_edges, rising_edges
from .errors import MeasurementError
from .phases import check_arrays, check_swing, check_vdd, window_mean
from .wrdata import read_wrdata

VECTORS = ("v(srcp)", "v(srcn)", "v(inp)", "v(inn)", "v(ph)", "i(vsupply)")
MIN_CYCLES = 2


@dataclass(frozen=True)
class BufferResult:
    """Means over the whole output periods after the start time."""

    duty_err_pct: float
    rise_ps: float
    fall_ps: float
    delay_ps: float
    fall_delay_ps: float
    idd_ua: float
    input_cap_ff: float
    cycles: int

    def figures(self):
        return dict(self.__dict__)


def measure_buffer(time, srcp, srcn, inp, out, current, vdd, start, resistance=3e3, load=15e-15,
                   min_cycles=MIN_CYCLES):
    """Figures of one buffer run; time in s, voltages in V, current in A.

    srcp and srcn are the two ideal ramp sources, inp the node behind the
    resistance (ohm) and load (F) of srcp, out the pin and current the supply
    current as ngspice gives it (negative while the supply delivers). The
    output must follow srcp: it rises once after every rising crossing of srcp
    over srcn and before the next falling one, and falls once the other way.
    """
    names = ("srcp", "srcn", "inp", "out", "current")
    time, (srcp, srcn, inp, out, current) = check_arrays(time, [srcp, srcn, inp, out, current], names, 5)
    vdd = check_vdd(vdd)

    # input crossings and whole periods
    difference = srcp - srcn
    up = rising_edges(time, difference, 0.0)
    down = falling_edges(time, difference, 0.0)
    up = up[up >= start]
    if len(up) - 1 < min_cycles:
        raise MeasurementError(
            f"the sources cross rising {max(len(up) - 1, 0)} whole periods after {start * 1e9:.3f} ns, "
            f"at least {min_cycles} needed")
    check_swing(time, [out], ("out",), vdd, up[0], up[-1])
    period = float(np.mean(np.diff(up)))

    # one output edge of each kind per input crossing, in order
    threshold = vdd / 2
    rises = rising_edges(time, out, threshold)
    falls = falling_edges(time, out, threshold)
    rise_at, fall_at, delays, fall_delays = [], [], [], []
    for begin, end in zip(up[:-1], up[1:]):
        middle = down[(down > begin) & (down < end)]
        if len(middle) != 1:
            raise MeasurementError(
                f"the sources cross falling {len(middle)} times between {begin * 1e9:.3f} ns "
                f"and {end * 1e9:.3f} ns, once expected")
        rise = _one(rises, begin, middle[0], "rises")
        fall = _one(falls, middle[0], end, "falls")
        rise_at.append(rise)
        fall_at.append(fall)
        delays.append(rise - begin)
        fall_delays.append(fall - middle[0])
    rise_at, fall_at = np.array(rise_at), np.array(fall_at)

    # duty over the output's own periods
    high = fall_at[:-1] - rise_at[:-1]
    own_periods = np.diff(rise_at)
    if len(own_periods) < 1:
        raise MeasurementError("the output has no whole period")
    duty_pct = float(np.mean(high / own_periods) * 100.0)

    rise_ps = 1e12 * np.mean([_transition(time, out, vdd, edge, rising=True) for edge in rise_at])
    fall_ps = 1e12 * np.mean([_transition(time, out, vdd, edge, rising=False) for edge in fall_at])
    idd = -window_mean(time, current, up[0], up[-1])
    if not idd > 0:
        raise MeasurementError(f"the supply current comes out {idd * 1e6:.3f} uA, not positive")

    # Charge into inp over a half period centred on its rising crossing; the
    # ends lie on the plateaus, so it is the charge of one whole rising input.
    charge = (srcp - inp) / resistance
    caps = []
    for crossing in up[:-1]:
        first, last = crossing - period / 4, crossing + period / 4
        swing = np.interp(last, time, inp) - np.interp(first, time, inp)
        if not swing > 0.5 * vdd:
            raise MeasurementError(f"inp moves {swing:.3f} V round {crossing * 1e9:.3f} ns, no whole rising input")
        caps.append(window_mean(time, charge, first, last) * (last - first) / swing - load)

    return BufferResult(
        duty_err_pct=duty_pct - 50.0,
        rise_ps=float(rise_ps),
        fall_ps=float(fall_ps),
        delay_ps=float(np.mean(delays) * 1e12),
        fall_delay_ps=float(np.mean(fall_delays) * 1e12),
        idd_ua=float(idd * 1e6),
        input_cap_ff=float(np.mean(caps) * 1e15),
        cycles=len(delays),
    )


def measure_buffer_file(path, vdd, start, **options):
    """measure_buffer on the wrdata file of a buffer bench run."""
    time, columns = read_wrdata(path, VECTORS)
    return measure_buffer(time, columns["v(srcp)"], columns["v(srcn)"], columns["v(inp)"], columns["v(ph)"],
                          columns["i(vsupply)"], vdd, start, **options)


def _one(edges, begin, end, verb):
    inside = edges[(edges > begin) & (edges < end)]
    if len(inside) != 1:
        raise MeasurementError(
            f"the output {verb} {len(inside)} times between {begin * 1e9:.3f} ns and {end * 1e9:.3f} ns, "
            "once expected")
    return float(inside[0])


def _transition(time, values, vdd, edge, rising):
    """10 to 90 % time (s) of the edge that crosses mid-rail at edge (s)."""
    low, high = 0.1 * vdd, 0.9 * vdd
    if rising:
        start = rising_edges(time, values, low)
        stop = rising_edges(time, values, high)
    else:
        start = falling_edges(time, values, high)
        stop = falling_edges(time, values, low)
    before, after = start[start <= edge], stop[stop >= edge]
    if not len(before) or not len(after):
        raise MeasurementError(f"the output edge at {edge * 1e9:.3f} ns does not span 10 to 90 % of vdd")
    return after[0] - before[-1]
