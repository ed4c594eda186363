#!/usr/bin/env python3
"""model bench: K and D from block benches, then the relaxation model against the transistors."""

import math
import sys
from pathlib import Path

from aucro.bench import BenchError, cpu_seconds, main, simulate, trim_values
from aucro.bench.model import CODES, FINE_MID, MODEL_TOP, OSDI, block_parameters
from aucro.blocks import model_frequency
from aucro.measure import phases

BENCHES = Path(__file__).resolve().parent
RING = BENCHES / "model_ring.sp"
OSC = BENCHES / "osc.sp"

# whole-circuit and model runs hold at least this many periods after START_NS
START_NS = 12
PERIODS = 6
MIN_RUN_NS = 30


def run_ns(f_mhz):
    return max(MIN_RUN_NS, math.ceil(START_NS + PERIODS * 1e3 / f_mhz))


def measured_mhz(output, environment):
    return phases(output, environment.vdd, START_NS * 1e-9).f_mhz


def model(environment):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; make model compiles it")
    vdd = environment.vdd
    values, gains, hystereses, card = block_parameters(environment)

    # the model and the transistors at each coarse code, fine 8
    errors = []
    for coarse in CODES:
        closed = model_frequency(gains[coarse], hystereses[coarse], vdd) * 1e-6
        trim = trim_values(coarse, FINE_MID)
        output = simulate(RING, environment, f"model_c{coarse}",
                          {**trim, **card, "tstop": f"{run_ns(closed)}n"}, top_level=MODEL_TOP)
        f_model = measured_mhz(output, environment)
        output = simulate(OSC, environment, f"transistors_c{coarse}",
                          {**trim, "tstop": f"{run_ns(0.8 * f_model)}n"})
        f_transistors = measured_mhz(output, environment)
        error = 100.0 * (f_model / f_transistors - 1.0)
        errors.append(abs(error))
        values.update({f"f_closed_c{coarse}_mhz": closed, f"f_model_c{coarse}_mhz": f_model,
                       f"f_transistors_c{coarse}_mhz": f_transistors, f"err_c{coarse}_pct": error})

    values["freq_err_pct"] = max(errors)
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    sys.exit(main(model))
