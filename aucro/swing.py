"""Per-cycle swing of the ring nodes, to show a small-swing mode."""

from dataclasses import dataclass

import numpy as np

from .edges import rising_edges
from .errors import MeasurementError
from .phases import check_arrays, check_tail, check_vdd
from .wrdata import read_wrdata

RING = tuple(f"v(xdut.n{k})" for k in range(8))
MIN_CYCLES = 3


@dataclass(frozen=True)
class SwingResult:
    """Frequency of the first node and the narrowest swing of any node in any cycle.

    low_v is the highest of the per-cycle minima and high_v the lowest of the
    per-cycle maxima, each with the node that reached it.
    """

    f_mhz: float
    low_v: float
    high_v: float
    low_node: int
    high_node: int
    cycles: int

    def figures(self):
        return dict(self.__dict__)


def node_swing(time, nodes, vdd, start, names=RING, min_cycles=MIN_CYCLES):
    """Swing of every node over its own cycles after start (s).

    A cycle runs from one rising mid-rail crossing of a node to its next. Every
    node needs min_cycles whole cycles after start and must keep crossing to
    the end of the run.
    """
    time, nodes = check_arrays(time, nodes, names, len(names))
    vdd = check_vdd(vdd)
    lows, highs, counts, frequency = [], [], [], None
    for index, (name, values) in enumerate(zip(names, nodes)):
        rises = rising_edges(time, values, vdd / 2)
        rises = rises[rises >= start]
        if len(rises) - 1 < min_cycles:
            raise MeasurementError(
                f"{name} has {max(len(rises) - 1, 0)} whole cycles after {start * 1e9:.3f} ns, "
                f"at least {min_cycles} needed")
        check_tail(rises, time[-1], name)
        cycle = np.searchsorted(rises, time, side="right") - 1
        inside = (cycle >= 0) & (cycle < len(rises) - 1)
        minima = np.full(len(rises) - 1, np.inf)
        maxima = np.full(len(rises) - 1, -np.inf)
        np.minimum.at(minima, cycle[inside], values[inside])
        np.maximum.at(maxima, cycle[inside], values[inside])
        lows.append(minima.max())
        highs.append(maxima.min())
        counts.append(len(rises) - 1)
        if index == 0:
            frequency = (len(rises) - 1) / (rises[-1] - rises[0]) * 1e-6
    return SwingResult(
        f_mhz=float(frequency),
        low_v=float(max(lows)),
        high_v=float(min(highs)),
        low_node=int(np.argmax(lows)),
        high_node=int(np.argmin(highs)),
        cycles=int(min(counts)),
    )


def node_swing_file(path, vdd, start):
    """node_swing of n0..n7 in the wrdata file of a swing run."""
    time, columns = read_wrdata(path, RING)
    return node_swing(time, [columns[name] for name in RING], vdd, start)
