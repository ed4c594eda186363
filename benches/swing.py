#!/usr/bin/env python3
"""swing bench: per-cycle swing of the eight ring nodes at coarse 0, 15 and 31, fine 8."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aucro.bench import cpu_seconds, main, simulate, trim_values
from aucro.bench.trim import FINE_MID
from aucro.swing import node_swing_file

DECK = Path(__file__).with_name("swing.sp")
CODES = (0, 15, 31)
RUN_NS = 70
START_NS = 5

# ngspice runs single-threaded, two at a time unless SWING_JOBS says
WORKERS = int(os.environ.get("SWING_JOBS", "2"))


def one_code(environment, code):
    output = simulate(DECK, environment, f"swing_c{code}", {**trim_values(code, FINE_MID), "tstop": f"{RUN_NS}n"})
    return node_swing_file(output, environment.vdd, START_NS * 1e-9)


def swing(environment):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda code: one_code(environment, code), CODES))
    values = {}
    for code, result in zip(CODES, results):
        for key, value in result.figures().items():
            values[f"c{code}_{key}"] = value
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    sys.exit(main(swing))
