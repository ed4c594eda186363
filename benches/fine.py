#!/usr/bin/env python3
"""fine bench: every fine step at the coarse code nearest 300 MHz."""

import sys
from pathlib import Path

from aucro.bench import cpu_seconds, main, simulate, trim_values
from aucro.bench.trim import FINE_MID, search_coarse
from aucro.measure import phases

DECK = Path(__file__).with_name("osc.sp")
RUN_NS = 24
START_NS = 10


def frequency(environment, coarse, fine):
    output = simulate(DECK, environment, f"step_c{coarse}_f{fine}",
                      {**trim_values(coarse, fine), "tstop": f"{RUN_NS}n"})
    return phases(output, environment.vdd, START_NS * 1e-9).f_mhz


def fine(environment):
    code, _ = search_coarse(DECK, environment)
    curve = [frequency(environment, code, step) for step in range(16)]
    steps = [100.0 * (curve[k + 1] / curve[k] - 1.0) for k in range(15)]

    # coarse step at fine 8, upwards where the range allows
    neighbour = code + 1 if code < 31 else code - 1
    coarse_step = 100.0 * abs(frequency(environment, neighbour, FINE_MID) / curve[FINE_MID] - 1.0)
    fine_span = 100.0 * (curve[15] / curve[0] - 1.0)

    values = {
        "coarse_code": code,
        "step_min_pct": min(steps),
        "step_max_pct": max(steps),
        "coarse_step_pct": coarse_step,
        "fine_span_pct": fine_span,
        "span_over_coarse_step": fine_span / coarse_step,
        "f_fine0_mhz": curve[0],
        "f_fine15_mhz": curve[15],
    }
    values.update({f"step{k}_pct": step for k, step in enumerate(steps)})
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    sys.exit(main(fine))
