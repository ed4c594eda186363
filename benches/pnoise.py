#!/usr/bin/env python3
"""pnoise bench: phase noise at 1 MHz offset by the impulse-sensitivity estimate."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from aucro.bench import BenchError, compose, cpu_seconds, main, run, simulate, trim_values
from aucro.bench.pushing import LINES, line_gains, mix_weights
from aucro.bench.trim import FINE_MID, search_coarse
from aucro.edges import rising_edges
from aucro.measure import phases
from aucro.noise import (channel_devices, contributors, history_step, injected_charge,
                         mean_phase_shift, noise_sources, phase_per_charge, read_noise_raw,
                         ring_term_dbc, shared_term_dbc, total_dbc)
from aucro.phases import phase_vectors
from aucro.printed import parse_values
from aucro.wrdata import read_wrdata

BENCHES = Path(__file__).resolve().parent
OSC = BENCHES / "osc.sp"
RING = BENCHES / "pnoise_ring.sp"
NOISE = BENCHES / "pnoise_noise.sp"

OFFSET_HZ = 1e6
STAGES = 8
IREF = 10e-6

# Every injection run repeats the reference run from the park snapshot, so the
# two share their history up to the pulse, which the bench checks. The
# pulses begin 12 ns after the snapshot, where the period has settled to 0.5%.
INJECT_NS = 12
RUN_NS = 40
HISTORY_LIMIT_V = 1e-3

# 16 instants over one period from 0.2 ns after the pulses may begin, measured over
# two edges of every output from five periods after the first instant
INSTANTS = 16
LEAD_NS = 0.2
SETTLE_PERIODS = 5
EDGES = 2

# 0.25 fC moves a ring node by about 10 mV. At the instant of the largest
# sensitivity, 0.125 and 0.5 fC give it within 1.5%, so the pulse is linear enough.
CHARGE = 0.25e-15
CHARGE_TOLERANCE = 0.05

# The twenty injection runs are independent, so three run at a time, each
# ngspice on one thread; with the extracted core a run takes about 2 minutes.
INJECTION_WORKERS = 3

# n[1] lags n[0] by 225 degrees, which is 10 of the 16 instants
N1_LAG = 10
N1_MATCHED = (0, 4, 8, 12)

# S_i is taken at n1, which loop stage 0 and latch inverter 1 drive
CORE = "xdut.xcore"
CORE_CELL = "aucro_core"
STAGE_NODE = "n1"
DUT = "xdut."
SWITCH_CURRENT_LIMIT = 1e-8
MIX_GAIN_TOLERANCE = 1e-3

# pushing gains, from iref at 9.9 and 10.1 uA and from each line pushed alone
# by 1%, short runs from the park snapshot that hold at least two whole
# periods after 4 ns
PUSH = 0.01
PUSH_NS = 20
PUSH_START_NS = 4
PUSH_CYCLES = 2

CURRENTS = ("i(vinj0)", "i(vinj1)")
RING_NODES = tuple(f"v(xdut.n{k})" for k in range(8))
SHARED_RAW = "shared_noise.raw"
CONTRIBUTORS = 5


def ring_run(environment, trim, name, **values):
    return simulate(RING, environment, name, {**trim, "tstop": f"{RUN_NS}n", "iref": f"{IREF:g}", **values})


def sensitivity(environment, trim, reference, name, node, instant, after):
    """dphi/dq (rad/C) of a charge pulse into n[node] at instant (s), and the history step (V)."""
    output = ring_run(environment, trim, name, **{f"q{node}": f"{CHARGE:g}", f"t{node}": f"{instant:.6e}"})
    time, columns = read_wrdata(output, phase_vectors() + list(RING_NODES) + list(CURRENTS))
    charge = injected_charge(time, columns[CURRENTS[node]])
    if abs(charge / CHARGE - 1) > CHARGE_TOLERANCE:
        raise BenchError(f"{name}: the pulse delivered {charge * 1e15:.4f} fC, "
                         f"{CHARGE * 1e15:.4f} fC were set")
    ref_time, ref_columns = reference
    step = history_step(ref_time, {v: ref_columns[v] for v in RING_NODES}, time,
                        {v: columns[v] for v in RING_NODES}, instant)
    if step > HISTORY_LIMIT_V:
        raise BenchError(f"{name}: the run leaves the reference by {step * 1e3:.3f} mV before its pulse")
    phases(output, environment.vdd, INJECT_NS * 1e-9)
    dphi = mean_phase_shift(ref_time, [ref_columns[v] for v in phase_vectors()],
                            time, [columns[v] for v in phase_vectors()],
                            environment.vdd / 2, after, count=EDGES)
    return phase_per_charge(dphi, charge), step


def switching_noise(environment, trim, weights):
    """S_i of the stage at n1 and the fractional bias-chain noise S_I / I^2, both per Hz at 1 MHz.

    The bias-chain noise is that of the three gate lines mixed with weights.
    """
    deck, output = compose(NOISE, environment, "noise", {**trim, "iref": f"{IREF:g}", **weights})
    shared_raw = environment.folder / SHARED_RAW
    if shared_raw.exists():
        shared_raw.unlink()
    log = run(deck, output)
    printed = parse_values(log.read_text(errors="replace"),
                           ["switch_v", "switch_i", "mix_gain", "shared_psd"])
    if not 0.2 * environment.vdd < printed["switch_v"] < 0.8 * environment.vdd:
        raise BenchError(f"switching point at {printed['switch_v']:.4f} V is outside 20 to 80% of vdd")
    if abs(printed["switch_i"]) > SWITCH_CURRENT_LIMIT:
        raise BenchError(f"n1 draws {printed['switch_i']:.3e} A at its switching point")
    if abs(printed["mix_gain"] - 1) > MIX_GAIN_TOLERANCE:
        raise BenchError(f"the loop current mix has a gain of {printed['mix_gain']:.6f} from iref, not 1")
    if not printed["shared_psd"] > 0:
        raise BenchError("the bias chain gives no noise")

    # shared chain
    if not shared_raw.is_file():
        raise BenchError(f"ngspice wrote no {SHARED_RAW}")
    shared_vectors = read_noise_raw(shared_raw)
    shared_sources = noise_sources(shared_vectors)
    shared_total = float(shared_vectors["onoise_spectrum"][0]) ** 2
    if abs(sum(psd for psd, _ in shared_sources.values()) / shared_total - 1) > 1e-3:
        raise BenchError("the noise sources of the shared spectrum do not add up to its total")
    # The bodies of the kit's poly resistors; the wire resistors of the outputs
    # lie after the buffers, where the mix sees none of their noise.
    resistors = [name for name in shared_sources if name.startswith(f"r.{DUT}") and name.endswith(".rbody")]
    if not resistors or not all(shared_sources[name][0] > 0 for name in resistors):
        raise BenchError("a poly resistor of the IP makes no noise in .noise")

    # one stage
    vectors = read_noise_raw(output)
    sources = noise_sources(vectors)
    total = float(vectors["onoise_spectrum"][0]) ** 2
    if abs(sum(psd for psd, _ in sources.values()) / total - 1) > 1e-3:
        raise BenchError("the noise sources of the stage spectrum do not add up to its total")
    devices = channel_devices(environment.netlist.read_text(), CORE_CELL, STAGE_NODE)
    prefixes = tuple(f"{CORE}.{device.lower()}." for device in devices)
    own = {name: value for name, value in sources.items() if name.partition(".")[2].startswith(prefixes)}
    if len(own) < len(devices):
        raise BenchError(f"the stage spectrum lists {len(own)} of the {len(devices)} devices at {STAGE_NODE}")
    return (sum(psd for psd, _ in own.values()), printed["shared_psd"],
            contributors(own, CONTRIBUTORS), contributors(shared_sources, CONTRIBUTORS))


def pnoise(environment):
    code, _ = search_coarse(OSC, environment)
    trim = trim_values(code, FINE_MID)

    # pushing gains and the noise spectra
    gain, line_gain = line_gains(RING, NOISE, environment, trim, IREF, PUSH, PUSH_NS, PUSH_START_NS, PUSH_CYCLES)
    weights = mix_weights(gain, line_gain)
    stage_psd, shared_fraction, stage_top, shared_top = switching_noise(environment, trim, weights)

    # reference run
    reference_output = ring_run(environment, trim, "reference")
    reference = read_wrdata(reference_output, phase_vectors() + list(RING_NODES))
    start = INJECT_NS * 1e-9
    f_mhz = phases(reference_output, environment.vdd, start).f_mhz

    # instants over one period of the reference
    edges = rising_edges(reference[0], reference[1][phase_vectors()[0]], environment.vdd / 2)
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise BenchError("the reference has fewer than two ph0 edges after the pulses may begin")
    period = float(edges[1] - edges[0])
    first = start + LEAD_NS * 1e-9
    instants = first + period * np.arange(INSTANTS) / INSTANTS
    after = first + SETTLE_PERIODS * period

    # 16 pulses into n0 and 4 into n1
    pulses = ([(f"n0_{k:02d}", 0, instants[k]) for k in range(INSTANTS)]
              + [(f"n1_{(k + N1_LAG) % INSTANTS:02d}", 1, instants[(k + N1_LAG) % INSTANTS]) for k in N1_MATCHED])
    with ThreadPoolExecutor(max_workers=INJECTION_WORKERS) as pool:
        results = list(pool.map(lambda pulse: sensitivity(environment, trim, reference, *pulse, after), pulses))
    n0, n1 = results[:INSTANTS], results[INSTANTS:]
    n0_sensitivity = [value for value, _ in n0]
    n1_sensitivity = [value for value, _ in n1]
    matched = [n0_sensitivity[k] for k in N1_MATCHED]
    n1_ratio = float(np.sqrt(np.mean(np.square(n1_sensitivity)) / np.mean(np.square(matched))))

    # terms
    ring = ring_term_dbc(n0_sensitivity, stage_psd, OFFSET_HZ, STAGES)
    shared = shared_term_dbc(f_mhz * 1e6, OFFSET_HZ, gain, shared_fraction * IREF ** 2, IREF)
    print(f"{Path(sys.argv[0]).name}: l1m_dbc is an impulse-sensitivity estimate from charge injection "
          "and .noise at the switching point, not a periodic-noise analysis", file=sys.stderr)
    values = {
        "l1m_dbc": total_dbc(ring, shared),
        "ring_dbc": ring,
        "shared_dbc": shared,
        "history_step_mv": 1e3 * max(step for _, step in n0 + n1),
        "coarse_code": code,
        "f_mhz": f_mhz,
        "pushing_gain": gain,
        **{f"pushing_gain_{line}": line_gain[line] for line in LINES},
        "n1_rms_ratio": n1_ratio,
    }

    # largest contributors, in percent of each spectrum
    for spectrum, ranked in (("stage", stage_top), ("shared", shared_top)):
        for label, flicker, thermal in ranked:
            values[f"{spectrum}_{label}_flicker_pct"] = flicker
            values[f"{spectrum}_{label}_thermal_pct"] = thermal
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    sys.exit(main(pnoise))
