#!/usr/bin/env python3
"""static bench: whether the static latched pattern holds at coarse 31, fine 15 with run high."""

import sys
from pathlib import Path

import numpy as np

from aucro.bench import BenchError, cpu_seconds, main, simulate
from aucro.wrdata import read_wrdata

DECK = Path(__file__).with_name("static.sp")
RING = [f"v(xdut.n{k})" for k in range(8)]
RAIL_FRACTION = 0.1

# Each node is held against one latch inverter, so it sits off its rail. The
# pattern counts as held while every node stays on its own side of the
# quarter and three-quarter supply levels.
HELD_FRACTION = 0.25


def static(environment):
    output = simulate(DECK, environment, "static", {})
    time, columns = read_wrdata(output, RING + ["v(xdut.run)"])
    vdd = environment.vdd
    if np.min(columns["v(xdut.run)"]) < (1 - RAIL_FRACTION) * vdd:
        raise BenchError("run falls during the run, so the stages are not running throughout")

    errors = [float(np.max(np.abs(columns[name] - (vdd if k % 2 else 0.0)))) for k, name in enumerate(RING)]
    values = {f"node{k}_end_v": float(columns[name][-1]) for k, name in enumerate(RING)}
    values["pattern_held"] = float(max(errors) < HELD_FRACTION * vdd)
    values["pattern_error_v"] = max(errors)
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    sys.exit(main(static))
