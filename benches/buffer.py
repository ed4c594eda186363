#!/usr/bin/env python3
"""buffer bench: one aucro_buf between two mirrored ramps, or with --steps its 10 mV threshold steps."""

import argparse
import copy
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aucro.bench import BenchError, cpu_seconds, main, simulate
from aucro.buffer import measure_buffer_file
from aucro.mismatch import threshold_sigma_mv
from aucro.netlist import copy_subckt, mos_devices, mos_size, step_threshold

DECK = Path(__file__).with_name("buffer.sp")
BUFFER = "aucro_buf"
PROBED_BUFFER = "aucro_buf_probed"
PERIOD_NS = 1e3 / 300
PERIODS = 4
STEP_V = 0.01

# Ramp cases per process: figure prefix, rising and falling slope (V/ns) and
# the crossing level as a fraction of the supply. The first case of each
# process is the symmetric one at the slope the core is designed to; "ring"
# cases are the asymmetric ramps of the first core, "low" and "high" move the
# crossing away from mid-rail.
CASES = {
    "tt": [("", 2.0, 2.0, 0.5), ("ring_", 2.4, 1.7, 0.61), ("ring_fast_", 4.7, 3.4, 0.61),
           ("high_", 2.0, 2.0, 0.65), ("low_", 2.0, 2.0, 0.4)],
    "ss": [("", 1.2, 1.2, 0.5), ("ring_", 1.6, 0.8, 0.53), ("low_", 1.2, 1.2, 0.4)],
    "ff": [("", 3.0, 3.0, 0.5), ("low_", 3.0, 3.0, 0.4)],
}

# ngspice runs single-threaded, two at a time unless BUFFER_JOBS says
WORKERS = int(os.environ.get("BUFFER_JOBS", "2"))


def cases(process):
    if process not in CASES:
        raise BenchError(f"no ramp cases for process {process!r}, known: {', '.join(CASES)}")
    return CASES[process]


def ramp_run(environment, name, rise_slope, fall_slope, cross):
    values = {"rise_slope": rise_slope, "fall_slope": fall_slope, "cross": cross,
              "period": f"{PERIOD_NS:.6f}n", "periods": PERIODS}
    output = simulate(DECK, environment, name, values)
    # the first period starts from the operating point, so it is left out
    start = 1.0 * PERIOD_NS * 1e-9
    return measure_buffer_file(output, environment.vdd, start)


def with_netlist(environment, name, text):
    netlist = copy.copy(environment)
    netlist.netlist = environment.folder / f"cells_{name}.spice"
    netlist.netlist.write_text(text)
    return netlist


def corner_cases(environment, netlist_text, process):
    probed = with_netlist(environment, "probed", netlist_text)
    chosen = cases(process)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: ramp_run(probed, f"ramp_{case[0].rstrip('_') or 'nominal'}",
                                                      *case[1:]), chosen))
    values = {}
    for (prefix, *_), result in zip(chosen, results):
        for key, value in result.figures().items():
            values[prefix + key] = value
    return values


def threshold_steps(environment, netlist_text, process):
    """Rising-edge shift per mV of threshold for every device of the probed copy."""
    prefix, rise_slope, fall_slope, cross = cases(process)[0]
    devices = mos_devices(netlist_text, PROBED_BUFFER)

    def stepped(device):
        text = step_threshold(netlist_text, PROBED_BUFFER, device, STEP_V)
        return ramp_run(with_netlist(environment, device, text), f"step_{device}", rise_slope, fall_slope, cross)

    nominal = ramp_run(with_netlist(environment, "probed", netlist_text), "step_nominal",
                       rise_slope, fall_slope, cross)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(stepped, devices))

    values, total = {}, 0.0
    for device, result in zip(devices, results):
        per_mv = (result.delay_ps - nominal.delay_ps) / (STEP_V * 1e3)
        model, width, length, mult = mos_size(netlist_text, PROBED_BUFFER, device)
        sigma_ps = abs(per_mv) * threshold_sigma_mv(model, width, length, mult)
        label = device.lower().removeprefix("x")
        values[f"{label}_ps_per_mv"] = per_mv
        values[f"{label}_edge_sigma_ps"] = sigma_ps
        total += sigma_ps ** 2
    values["edge_sigma_ps"] = math.sqrt(total)
    return values


def buffer(environment, steps=False):
    process = os.environ.get("SIGNOFF_PROCESS", "")
    netlist_text = copy_subckt(environment.netlist.read_text(), BUFFER, PROBED_BUFFER)
    if steps:
        values = threshold_steps(environment, netlist_text, process)
    else:
        values = corner_cases(environment, netlist_text, process)
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", action="store_true", help="10 mV threshold steps at the symmetric ramps")
    arguments = parser.parse_args()
    sys.exit(main(lambda environment: buffer(environment, arguments.steps)))
