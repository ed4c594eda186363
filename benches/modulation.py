#!/usr/bin/env python3
"""modulation bench: the frequency modulation that 0.1% of iref at 1 MHz gives, against the pushing gain."""

import sys
from pathlib import Path

from aucro.bench import compose, cpu_seconds, main, run, simulate, trim_values
from aucro.bench.pushing import LINES, line_gains, mix_weights
from aucro.bench.trim import FINE_MID, search_coarse
from aucro.edges import rising_edges
from aucro.noise import modulation_depth
from aucro.printed import parse_values
from aucro.wrdata import read_wrdata

BENCHES = Path(__file__).resolve().parent
OSC = BENCHES / "osc.sp"
RING = BENCHES / "pnoise_ring.sp"
NOISE = BENCHES / "pnoise_noise.sp"
DECK = BENCHES / "modulation.sp"

IREF = 10e-6
DEPTH = 1e-3
OFFSET_HZ = 1e6

# The fit starts after the gate-line filters have settled from the park
# snapshot and covers three modulation periods.
RUN_US = 4
FIT_FROM_US = 1

PUSH = 0.01
PUSH_NS = 20
PUSH_START_NS = 4
PUSH_CYCLES = 2


def modulation(environment):
    code, _ = search_coarse(OSC, environment)
    trim = trim_values(code, FINE_MID)

    # pushing gains at DC and the response at 1 MHz of the gate lines mixed by them
    gain, line_gain = line_gains(RING, NOISE, environment, trim, IREF, PUSH, PUSH_NS, PUSH_START_NS, PUSH_CYCLES)
    weights = mix_weights(gain, line_gain)
    deck, output = compose(NOISE, environment, "noise", {**trim, "iref": f"{IREF:g}", **weights})
    response = parse_values(run(deck, output).read_text(errors="replace"), ["mix_ac_1m"])["mix_ac_1m"]

    # the modulated run
    output = simulate(DECK, environment, "modulated", {**trim, "tstop": f"{RUN_US}u", "iref": f"{IREF:g}",
                                                        "depth": f"{DEPTH:g}", "fm": f"{OFFSET_HZ:g}"})
    time, columns = read_wrdata(output, ["v(ph0)"])
    depth, mean = modulation_depth(rising_edges(time, columns["v(ph0)"], environment.vdd / 2), OFFSET_HZ,
                                   FIT_FROM_US * 1e-6)
    predicted = gain * response * DEPTH
    return {
        "coarse_code": code,
        "f_mhz": mean * 1e-6,
        "pushing_gain": gain,
        **{f"pushing_gain_{line}": line_gain[line] for line in LINES},
        "line_response_1m": response,
        "fm_depth_ppm": depth * 1e6,
        "predicted_depth_ppm": predicted * 1e6,
        "depth_ratio": depth / predicted,
        "cpu_s": cpu_seconds(),
    }


if __name__ == "__main__":
    sys.exit(main(modulation))
