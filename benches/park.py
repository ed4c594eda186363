#!/usr/bin/env python3
"""park bench: with iref open the ring stays parked and every output sits at a rail."""

import sys
from pathlib import Path

import numpy as np

from aucro.bench import BenchError, cpu_seconds, main, simulate
from aucro.phases import phase_vectors
from aucro.wrdata import read_wrdata

DECK = Path(__file__).with_name("park.sp")
RING = [f"v(xdut.n{i})" for i in range(8)]
PARK_HIGH = (1, 3, 4, 6)

# judged from 10 ns, after the minimum park pull-ups have charged the cleared
# nodes and their drawn wiring (about 7 ns to within 0.1 vdd at tt)
JUDGED_FROM_S = 10e-9
RAIL_FRACTION = 0.1


def park(environment):
    output = simulate(DECK, environment, "park", {})
    time, columns = read_wrdata(output, phase_vectors() + RING + ["v(xdut.run)"])
    judged = time >= JUDGED_FROM_S
    if judged.sum() < 2:
        raise BenchError("the park run ends before it can be judged")
    vdd = environment.vdd

    run_max = float(np.max(columns["v(xdut.run)"]))
    output_error = max(float(np.max(np.minimum(np.abs(columns[name][judged]),
                                                 np.abs(vdd - columns[name][judged]))))
                       for name in phase_vectors())
    node_error = max(float(np.max(np.abs(columns[name][judged] - (vdd if i in PARK_HIGH else 0.0))))
                     for i, name in enumerate(RING))

    if run_max > RAIL_FRACTION * vdd:
        raise BenchError(f"run rises to {run_max:.3f} V with iref open")
    if output_error > RAIL_FRACTION * vdd:
        raise BenchError(f"an output is {output_error:.3f} V from both rails with iref open")
    if node_error > RAIL_FRACTION * vdd:
        raise BenchError(f"a ring node is {node_error:.3f} V from its park level with iref open")
    return {"run_max_v": run_max, "output_rail_error_v": output_error, "node_park_error_v": node_error,
            "cpu_s": cpu_seconds()}


if __name__ == "__main__":
    sys.exit(main(park))
