"""Block figures of the relaxation model: stage delay, latch transfer width, K and D."""

import math

import numpy as np

from .errors import MeasurementError

TRANSFER_LEVELS = (0.1, 0.9)


def stage_delay(time, inputs, outputs, vdd, after=0.0):
    """Delay (s) from the input's first mid-supply crossing after `after` to the output's next one.

    The output must cross the other way, as an inverting stage does.
    """
    time = np.asarray(time, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if not (time.shape == inputs.shape == outputs.shape) or time.ndim != 1 or len(time) < 3:
        raise MeasurementError("time, input and output must be 1-D arrays of equal length, 3 points or more")
    if not all(np.all(np.isfinite(array)) for array in (time, inputs, outputs)):
        raise MeasurementError("a waveform holds a value that is not finite")
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} V is not positive")
    mid = vdd / 2
    edge = _first_crossing(time, inputs, mid, after, "input")
    direction = 1 if inputs[edge.index + 1] > inputs[edge.index] else -1
    answer = _first_crossing(time, outputs, mid, edge.time, "output")
    if (outputs[answer.index + 1] > outputs[answer.index]) == (direction > 0):
        raise MeasurementError("the output crosses mid-supply the same way as the input")
    return answer.time - edge.time


class _Crossing:
    def __init__(self, index, time):
        self.index, self.time = index, time


def _first_crossing(time, values, level, after, name):
    later = np.nonzero(time >= after)[0]
    if not len(later):
        raise MeasurementError(f"the {name} ends before {after * 1e9:.3f} ns")
    start = later[0]
    side = values[start:] >= level
    flips = np.nonzero(side[1:] != side[:-1])[0]
    if not len(flips):
        raise MeasurementError(f"the {name} does not cross mid-supply after {after * 1e9:.3f} ns")
    k = start + flips[0]
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return _Crossing(k, float(time[k] + fraction * (time[k + 1] - time[k])))


def transfer_width(inputs, currents):
    """Width and centre (V) of a tanh fitted to an inverter's current against its input.

    The width is the input span from 10 to 90% of the current swing over
    2 atanh(0.8), and the centre the input at 50%.
    """
    inputs = np.asarray(inputs, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if inputs.shape != currents.shape or inputs.ndim != 1 or len(inputs) < 5:
        raise MeasurementError("transfer input and current must be 1-D arrays of equal length, 5 points or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(currents))):
        raise MeasurementError("transfer holds a value that is not finite")
    if np.any(np.diff(inputs) <= 0):
        raise MeasurementError("transfer input must rise")
    span = currents[-1] - currents[0]
    if span == 0:
        raise MeasurementError("the stage current does not change with its input")
    level = (currents - currents[0]) / span
    points = []
    for target in (TRANSFER_LEVELS[0], 0.5, TRANSFER_LEVELS[1]):
        above = np.nonzero(level >= target)[0]
        if not len(above) or above[0] == 0:
            raise MeasurementError(f"the current never passes {target:.0%} of its swing")
        k = above[0]
        points.append(inputs[k - 1] + (target - level[k - 1]) / (level[k] - level[k - 1]) * (inputs[k] - inputs[k - 1]))
    low, centre, high = points
    return (high - low) / (2 * math.atanh(TRANSFER_LEVELS[1] - TRANSFER_LEVELS[0])), centre


def gain_and_hysteresis(delays, vdd):
    """K (1/s), alpha and D (V) from the stage delays with the latch helping and fighting.

    delays maps ("fall" or "rise", "help" or "fight") to s. The ring's
    period holds four rising and four falling edges, so each pair of edges
    is averaged. The model's node leaves its rail at K Vsat (1 - alpha)
    while the latch fights it and at K Vsat (1 + alpha) while it helps, and
    reaches mid-supply after 1 / (K (1 - alpha)) or 1 / (K (1 + alpha)).
    With Vsat = vdd/2 the hysteresis is then D = 2 Vsat (1 + alpha) / (1 - alpha).
    """
    needed = [(edge, latch) for edge in ("fall", "rise") for latch in ("help", "fight")]
    missing = [key for key in needed if key not in delays]
    if missing:
        raise MeasurementError(f"no delay for {', '.join('/'.join(key) for key in missing)}")
    if not all(delays[key] > 0 for key in needed):
        raise MeasurementError("every delay must be positive")
    helped = 2 / (delays["fall", "help"] + delays["rise", "help"])
    fought = 2 / (delays["fall", "fight"] + delays["rise", "fight"])
    if not helped > fought:
        raise MeasurementError("the latch does not slow the node that it fights")
    k = (helped + fought) / 2
    alpha = (helped - fought) / (helped + fought)
    vsat = vdd / 2
    return k, alpha, 2 * vsat * (1 + alpha) / (1 - alpha)


def model_frequency(k, d, vdd):
    """Frequency (Hz) of the eight-phase relaxation model: f = K Vsat / (2 (D + 2 Vsat))."""
    vsat = vdd / 2
    return k * vsat / (2 * (d + 2 * vsat))
