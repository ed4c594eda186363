#!/usr/bin/env python3
"""pnoise bench: phase noise at 1 MHz offset by the impulse-sensitivity estimate."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aucro.bench import (BenchError, compose, cpu_seconds, main, phases,  # noqa: E402
                         run, simulate, trim_values)
from aucro.edges import rising_edges  # noqa: E402
from aucro.noise import (channel_devices, injected_charge, join_step, mean_phase_shift,  # noqa: E402
                         noise_sources, phase_per_charge, pushing_gain, read_noise_raw, ring_term_dbc,
                         shared_term_dbc, total_dbc)
from aucro.phases import phase_vectors  # noqa: E402
from aucro.printed import parse_values  # noqa: E402
from aucro.trim import FINE_MID, search_coarse  # noqa: E402
from aucro.wrdata import read_wrdata  # noqa: E402

BENCHES = Path(__file__).resolve().parent
OSC = BENCHES / "osc.sp"
RING = BENCHES / "pnoise_ring.sp"
STEADY = BENCHES / "pnoise_steady.sp"
RESTART = BENCHES / "pnoise_restart.sp"
NOISE = BENCHES / "pnoise_noise.sp"

OFFSET_HZ = 1e6
STAGES = 8
IREF = 10e-6

# The period still falls by 0.5% between 10 and 20 ns after the park snapshot,
# so the state is saved at 20 ns. Every restart from it runs 25 ns.
STEADY_NS = 20
RUN_NS = 25
JOIN_LIMIT_V = 5e-3

# 16 instants over one period from 0.2 ns after the restart, measured over
# two edges of every output from five periods after the first instant
INSTANTS = 16
LEAD_NS = 0.2
SETTLE_PERIODS = 5
EDGES = 2

# 0.25 fC moves a ring node by about 10 mV. At the instant of the largest
# sensitivity, 0.125 and 0.5 fC give it within 1.5%, so the pulse is linear enough.
CHARGE = 0.25e-15
CHARGE_TOLERANCE = 0.05

# n[1] lags n[0] by 225 degrees, which is 10 of the 16 instants
N1_LAG = 10
N1_MATCHED = (0, 4, 8, 12)

# S_i is taken at n1, which loop stage 0 and latch inverter 1 drive
CORE = "xdut.xcore"
CORE_CELL = "aucro_core"
STAGE_NODE = "n1"
BIAS = "xdut.xbias."
SWITCH_CURRENT_LIMIT = 1e-8
MIX_GAIN_TOLERANCE = 1e-3

# pushing gain from iref at 9.9 and 10.1 uA, short runs from the park snapshot
PUSH = 0.01
PUSH_NS = 14
PUSH_START_NS = 4
PUSH_CYCLES = 2

# ngspice lowercases the file name given to snsave, so the scripts name their
# files in lower case and relative to the run folder
SNAPSHOT = "steady.snap"
PAUSE = "doAnalyses: pause requested"
SNAPSHOT_ERRORS = re.compile(r"(?im)^.*\b(but got|size for vector|snapshot saved with)\b.*$")
CURRENTS = ("i(vinj0)", "i(vinj1)")


def script(template, environment, name, fields):
    """Write a script deck from its template. A script holds no circuit and gets no header."""
    text = template.read_text()
    output = environment.folder / f"{name}.txt"
    for key, value in {**fields, "WAVEFORM_FILE": output}.items():
        text = text.replace(key, str(value))
    title, _, body = text.partition("\n")
    deck = environment.folder / f"{name}.sp"
    deck.write_text(f"{title} ({name})\n{body}")
    return deck, output


def run_script(deck, output, pause=False):
    """Run a steady or restart script.

    The stop that ends the steady state logs a pause from doAnalyses, which is
    expected there alone. snload reports a snapshot that does not fit the
    circuit without the word error, so those lines are looked for as well.
    """
    return run(deck, output, patterns=(SNAPSHOT_ERRORS,), allowed=PAUSE if pause else None)


def ring_values(trim, **values):
    return {**trim, "tstop": f"{STEADY_NS + RUN_NS}n", "iref": f"{IREF:g}", **values}


def steady_state(environment, trim):
    circuit, _ = compose(RING, environment, "steady_circuit", ring_values(trim))
    deck, output = script(STEADY, environment, "steady", {
        "CIRCUIT_FILE": circuit.name, "SNAPSHOT_FILE": SNAPSHOT, "STOP_TIME": f"{STEADY_NS}n"})
    run_script(deck, output, pause=True)
    return read_wrdata(output, phase_vectors() + [f"v(xdut.n{k})" for k in range(8)])


def restart(environment, trim, name, **values):
    circuit, _ = compose(RING, environment, f"{name}_circuit", ring_values(trim, **values))
    deck, output = script(RESTART, environment, name, {"CIRCUIT_FILE": circuit.name, "SNAPSHOT_FILE": SNAPSHOT})
    run_script(deck, output)
    return output


def sensitivity(environment, trim, reference, name, node, instant, after):
    """dphi/dq (rad/C) of a charge pulse into n[node] at instant (s)."""
    charge_key, time_key = f"q{node}", f"t{node}"
    output = restart(environment, trim, name, **{charge_key: f"{CHARGE:g}", time_key: f"{instant:.6e}"})
    time, columns = read_wrdata(output, phase_vectors() + list(CURRENTS))
    charge = injected_charge(time, columns[CURRENTS[node]])
    if abs(charge / CHARGE - 1) > CHARGE_TOLERANCE:
        raise BenchError(f"{name}: the pulse delivered {charge * 1e15:.4f} fC, "
                         f"{CHARGE * 1e15:.4f} fC were set")
    phases(output, environment.vdd, time[0])
    ref_time, ref_columns = reference
    dphi = mean_phase_shift(ref_time, [ref_columns[v] for v in phase_vectors()],
                            time, [columns[v] for v in phase_vectors()],
                            environment.vdd / 2, after, count=EDGES)
    return phase_per_charge(dphi, charge)


def switching_noise(environment, trim):
    """S_i of the stage at n1 and the fractional bias-chain noise S_I / I^2, both per Hz at 1 MHz."""
    deck, output = compose(NOISE, environment, "noise", {**trim, "iref": f"{IREF:g}"})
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

    vectors = read_noise_raw(output)
    sources = noise_sources(vectors)
    total = float(vectors["onoise_spectrum"][0]) ** 2
    if abs(sum(psd for psd, _ in sources.values()) / total - 1) > 1e-3:
        raise BenchError("the noise sources of the stage spectrum do not add up to its total")
    resistors = [name for name in sources if name.startswith(f"r.{BIAS}")]
    if not resistors or not all(sources[name][0] > 0 for name in resistors):
        raise BenchError("a poly resistor of the bias filter makes no noise in .noise")

    devices = channel_devices(environment.netlist.read_text(), CORE_CELL, STAGE_NODE)
    prefixes = tuple(f"{CORE}.{device.lower()}." for device in devices)
    own = [psd for name, (psd, _) in sources.items() if name.partition(".")[2].startswith(prefixes)]
    if len(own) < len(devices):
        raise BenchError(f"the stage spectrum lists {len(own)} of the {len(devices)} devices at {STAGE_NODE}")
    return sum(own), printed["shared_psd"]


def pushed_frequency(environment, trim, scale, name):
    output = simulate(OSC, environment, name,
                      {**trim, "tstop": f"{PUSH_NS}n", "iref": f"{IREF * scale:.6g}"})
    return phases(output, environment.vdd, PUSH_START_NS * 1e-9, min_cycles=PUSH_CYCLES).f_mhz


def pnoise(environment):
    code, _ = search_coarse(OSC, environment)
    trim = trim_values(code, FINE_MID)

    # noise spectra and pushing gain
    stage_psd, shared_fraction = switching_noise(environment, trim)
    gain = pushing_gain(pushed_frequency(environment, trim, 1 - PUSH, "push_low"),
                        pushed_frequency(environment, trim, 1 + PUSH, "push_high"), PUSH)

    # steady state and the reference restart
    saved_time, saved = steady_state(environment, trim)
    reference_output = restart(environment, trim, "reference")
    reference = read_wrdata(reference_output, list(saved))
    step = join_step(saved_time, saved, reference[0], reference[1])
    if step > JOIN_LIMIT_V:
        raise BenchError(f"the reference restart leaves the saved waveform by {step * 1e3:.2f} mV")
    restart_time = float(reference[0][0])
    f_mhz = phases(reference_output, environment.vdd, restart_time).f_mhz

    # instants over the first period of the reference
    edges = rising_edges(reference[0], reference[1][phase_vectors()[0]], environment.vdd / 2)
    period = float(edges[1] - edges[0])
    first = restart_time + LEAD_NS * 1e-9
    instants = first + period * np.arange(INSTANTS) / INSTANTS
    after = first + SETTLE_PERIODS * period

    # 16 pulses into n0 and 4 into n1
    n0 = [sensitivity(environment, trim, reference, f"n0_{k:02d}", 0, instants[k], after)
          for k in range(INSTANTS)]
    n1 = [sensitivity(environment, trim, reference, f"n1_{(k + N1_LAG) % INSTANTS:02d}", 1,
                      instants[(k + N1_LAG) % INSTANTS], after)
          for k in N1_MATCHED]
    matched = [n0[k] for k in N1_MATCHED]
    n1_ratio = float(np.sqrt(np.mean(np.square(n1)) / np.mean(np.square(matched))))

    # terms
    ring = ring_term_dbc(n0, stage_psd, OFFSET_HZ, STAGES)
    shared = shared_term_dbc(f_mhz * 1e6, OFFSET_HZ, gain, shared_fraction * IREF ** 2, IREF)
    print(f"{Path(sys.argv[0]).name}: l1m_dbc is an impulse-sensitivity estimate from charge injection "
          "and .noise at the switching point, not a periodic-noise analysis", file=sys.stderr)
    return {
        "l1m_dbc": total_dbc(ring, shared),
        "ring_dbc": ring,
        "shared_dbc": shared,
        "coarse_code": code,
        "f_mhz": f_mhz,
        "pushing_gain": gain,
        "n1_rms_ratio": n1_ratio,
        "cpu_s": cpu_seconds(),
    }


if __name__ == "__main__":
    sys.exit(main(pnoise))
