#!/usr/bin/env python3
"""core bench: spacing of the eight ring nodes as the buffers sense them."""

import os
import sys
from pathlib import Path

import numpy as np

from aucro.errors import MeasurementError
from aucro.phases import PHASES, measure_phases
from aucro.printed import format_values
from aucro.wrdata import read_wrdata

START_S = 12e-9
NODES = [f"v(n{i})" for i in range(PHASES)]


def buffer_inputs(k):
    """Ring nodes that buffer k compares: n[5k mod 8] against n[(5k+4) mod 8]."""
    true = (5 * k) % PHASES
    return true, (true + 4) % PHASES


def sensed(columns, vdd):
    """Difference of each buffer's input pair, moved to swing about vdd/2.

    A buffer switches where its two inputs cross, so phase k is taken where
    n[5k mod 8] - n[(5k+4) mod 8] rises through zero, which is where this
    signal rises through vdd/2.
    """
    outputs = []
    for k in range(PHASES):
        true, complement = buffer_inputs(k)
        outputs.append(vdd / 2 + (columns[NODES[true]] - columns[NODES[complement]]) / 2)
    return outputs


def core(folder, vdd):
    time, columns = read_wrdata(folder / "core.txt", NODES)
    result = measure_phases(time, sensed(columns, vdd), vdd, start=START_S)
    values = {"spacing_err_deg": result.spacing_err_deg, "spacing_sigma_deg": result.spacing_sigma_deg,
              "f_mhz": result.f_mhz, "cycles": result.cycles}
    for k, value in enumerate(result.spacing_deg):
        values[f"spacing{k}_deg"] = float(value)
    swing = [float(np.ptp(columns[name][time >= START_S])) for name in NODES]
    values["node_swing_min_v"] = min(swing)
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("core_post.py: error: not run by signoff (SIGNOFF_DIR, SIGNOFF_VDD)", file=sys.stderr)
        return 1
    try:
        values = core(folder, vdd)
    except (MeasurementError, ValueError) as error:
        print(f"core_post.py: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_values(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
