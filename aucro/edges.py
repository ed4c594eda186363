"""Threshold crossings with linear interpolation between samples."""

import numpy as np


def crossings(time, values, threshold, direction="rising"):
    """Times (s) where values cross threshold (V) in the given direction.

    direction is "rising" or "falling". The crossing time is interpolated
    linearly between the two samples around it. A sample exactly at the
    threshold counts as high.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    high = values >= threshold
    if direction == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif direction == "falling":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"direction must be rising or falling, not {direction!r}")

    before, after = values[index], values[index + 1]
    start, stop = time[index], time[index + 1]
    return start + (threshold - before) * (stop - start) / (after - before)


def rising_edges(time, values, threshold):
    """Rising crossing times (s) of threshold (V)."""
    return crossings(time, values, threshold, "rising")


def falling_edges(time, values, threshold):
    """Falling crossing times (s) of threshold (V)."""
    return crossings(time, values, threshold, "falling")
