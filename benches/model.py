#!/usr/bin/env python3
"""model bench: K and D from block benches, then the relaxation model against the transistors."""

import math
import sys
from pathlib import Path

from aucro.bench import ROOT, BenchError, cpu_seconds, main, simulate, trim_values
from aucro.blocks import gain_and_hysteresis, model_frequency, stage_delay, transfer_width
from aucro.measure import phases
from aucro.wrdata import read_wrdata

BENCHES = Path(__file__).resolve().parent
BLOCK = BENCHES / "model_block.sp"
LATCH = BENCHES / "model_latch.sp"
RING = BENCHES / "model_ring.sp"
OSC = BENCHES / "osc.sp"
MODEL_TOP = ROOT / "model" / "aucro_model.spice"
OSDI = ROOT / "build" / "model" / "aucro.osdi"

CODES = (0, 15, 31)
FINE_MID = 8
FINE_ENDS = (0, 15)

# block runs: the held nodes step at STEP_NS, and n1 follows within about
# two nanoseconds even at code 0 at the slow corner
STEP_NS = 1.0
BLOCK_NS = 5.0

# whole-circuit and model runs hold at least this many periods after START_NS
START_NS = 12
PERIODS = 6
MIN_RUN_NS = 30


def delays(environment, coarse, fine):
    """Delay of loop stage 0 from n0 to n1 for each edge, with its latch helping and fighting."""
    found = {}
    for edge in ("fall", "rise"):
        for latch in ("help", "fight"):
            output = simulate(BLOCK, environment, f"block_c{coarse}_f{fine}_{edge}_{latch}",
                              {**trim_values(coarse, fine), "fall": int(edge == "fall"),
                               "help": int(latch == "help"), "tstep": f"{STEP_NS}n", "tstop": f"{BLOCK_NS}n"})
            time, columns = read_wrdata(output, ["v(xdut.n0)", "v(xdut.n1)"])
            found[edge, latch] = stage_delay(time, columns["v(xdut.n0)"], columns["v(xdut.n1)"],
                                             environment.vdd, STEP_NS * 1e-9)
    return found


def latch_width(environment):
    output = simulate(LATCH, environment, "latch", trim_values(CODES[1], FINE_MID))
    _, columns = read_wrdata(output, ["v(xdut.n5)", "i(vmid1)"], scale="v-sweep")
    return transfer_width(columns["v(xdut.n5)"], columns["i(vmid1)"])


def run_ns(f_mhz):
    return max(MIN_RUN_NS, math.ceil(START_NS + PERIODS * 1e3 / f_mhz))


def measured_mhz(output, environment):
    return phases(output, environment.vdd, START_NS * 1e-9).f_mhz


def model(environment):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; make model compiles it")
    vdd = environment.vdd
    values = {}

    # K and D at the three coarse codes, and D at the fine ends
    gains, hystereses = {}, {}
    for coarse in CODES:
        k, alpha, d = gain_and_hysteresis(delays(environment, coarse, FINE_MID), vdd)
        gains[coarse], hystereses[coarse] = k, d
        values.update({f"k_c{coarse}_per_ns": k * 1e-9, f"alpha_c{coarse}": alpha, f"d_c{coarse}_v": d})
    fine_ends = {}
    for fine in FINE_ENDS:
        _, alpha, d = gain_and_hysteresis(delays(environment, CODES[1], fine), vdd)
        fine_ends[fine] = d
        values.update({f"alpha_f{fine}": alpha, f"d_f{fine}_v": d})
    width, centre = latch_width(environment)
    values.update({"latch_width_v": width, "latch_centre_v": centre})

    card = {"k0": f"{gains[0]:.6e}", "k15": f"{gains[15]:.6e}", "k31": f"{gains[31]:.6e}",
            "d0": f"{hystereses[0]:.6f}", "d15": f"{hystereses[15]:.6f}", "d31": f"{hystereses[31]:.6f}",
            "dfine0": f"{fine_ends[0]:.6f}", "dfine15": f"{fine_ends[15]:.6f}", "latch_width": f"{width:.6f}"}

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
