#!/usr/bin/env python3
"""sensitivity bench: spacing change for a 10 mV threshold step in one device at a time."""

import copy
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from aucro.bench import TOP_LEVEL, cpu_seconds, main, simulate, trim_values
from aucro.bench.trim import FINE_MID, search_coarse
from aucro.measure import phases
from aucro.netlist import copy_subckt, mos_devices, step_threshold, use_subckt

DECK = Path(__file__).with_name("osc.sp")
RUN_NS = 30
START_NS = 12
STEP_V = 0.01

# Stage 0 of the core (loop stage 0, latch inverter 0, the park devices of n0)
# and every device of the buffer behind ph0, which gets a copy of the buffer
# cell so that the other seven stay as they are.
CORE = "aucro_core"
BUFFER = "aucro_buf"
PROBED_BUFFER = "aucro_buf_probed"
PROBED_INSTANCE = "xbuf0"
STAGE_SUFFIX = "0"

# ngspice runs single-threaded, four at a time unless SENSITIVITY_JOBS says
WORKERS = int(os.environ.get("SENSITIVITY_JOBS", "4"))


def probes(netlist_text):
    core = [(CORE, name) for name in mos_devices(netlist_text, CORE)
            if name.endswith(STAGE_SUFFIX) and not name[:-1].endswith(tuple("0123456789"))]
    buffer = [(PROBED_BUFFER, name) for name in mos_devices(netlist_text, BUFFER)]
    return core + buffer


def stepped_run(environment, trim, netlist_text, top_level, cell, device):
    folder = environment.folder
    stepped = copy.copy(environment)
    stepped.netlist = folder / f"cells_{cell}_{device}.spice"
    stepped.netlist.write_text(step_threshold(netlist_text, cell, device, STEP_V))
    output = simulate(DECK, stepped, f"step_{cell}_{device}", {**trim, "tstop": f"{RUN_NS}n"}, top_level)
    return phases(output, environment.vdd, START_NS * 1e-9).spacing_deg


def sensitivity(environment):
    code, _ = search_coarse(DECK, environment)
    trim = trim_values(code, FINE_MID)
    nominal = phases(simulate(DECK, environment, "nominal", {**trim, "tstop": f"{RUN_NS}n"}),
                     environment.vdd, START_NS * 1e-9).spacing_deg

    # one buffer cell copy for ph0, used by a top level of our own
    netlist_text = copy_subckt(environment.netlist.read_text(), BUFFER, PROBED_BUFFER)
    top_level = environment.folder / "aucro_probed.spice"
    top_level.write_text(use_subckt(TOP_LEVEL.read_text(), PROBED_INSTANCE, PROBED_BUFFER))

    probed = probes(netlist_text)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        spacings = list(pool.map(lambda probe: stepped_run(environment, trim, netlist_text, top_level, *probe),
                                 probed))

    values = {"coarse_code": code}
    for (cell, device), spacing in zip(probed, spacings):
        change = np.asarray(spacing) - np.asarray(nominal)
        label = f"{'core' if cell == CORE else 'buf'}_{device.lower()}"
        for k, delta in enumerate(change):
            values[f"{label}_d{k}_deg"] = float(delta)
        values[f"{label}_rss_deg"] = float(np.sqrt(np.sum(change ** 2)))
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    sys.exit(main(sensitivity))
