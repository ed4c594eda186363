#!/usr/bin/env python3
"""tuning bench: frequency at both ends of the coarse range."""

import sys
from pathlib import Path

from aucro.bench import cpu_seconds, main, simulate, trim_values
from aucro.measure import phases

DECK = Path(__file__).with_name("osc.sp")
START_NS = 8

# Code 0 runs near 100 MHz at the fast corner, so its runs are longer and
# two periods are judged.
RUN_NS = {0: 40, 31: 24}
MIN_CYCLES = 2

# (coarse, fine, figure); every run must be in order or the bench gives no figure
RUNS = [
    (0, 8, "f_code0_mhz"),
    (31, 8, "f_code31_mhz"),
    (0, 0, "f_code0_fine0_mhz"),
    (0, 15, "f_code0_fine15_mhz"),
    (31, 0, "f_code31_fine0_mhz"),
    (31, 15, "f_code31_fine15_mhz"),
]


def tuning(environment):
    values = {}
    for coarse, fine, name in RUNS:
        output = simulate(DECK, environment, f"c{coarse}_f{fine}",
                          {**trim_values(coarse, fine), "tstop": f"{RUN_NS[coarse]}n"})
        values[name] = phases(output, environment.vdd, START_NS * 1e-9, min_cycles=MIN_CYCLES).f_mhz
    values["range_ratio"] = values["f_code31_mhz"] / values["f_code0_mhz"]
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    sys.exit(main(tuning))
