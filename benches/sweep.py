#!/usr/bin/env python3
"""sweep bench: the relaxation model over every coarse and fine code (outside CI)."""

import csv
import math
import sys
from pathlib import Path

from aucro.bench import BenchError, cpu_seconds, main, run, simulate, trim_values
from aucro.bench.model import CODES, FINE_MID, OSDI, block_parameters
from aucro.measure import phases
from aucro.printed import parse_values

OSC = Path(__file__).with_name("osc.sp")
COARSE_CODES = range(32)
FINE_CODES = range(16)

# Each model run lasts RUN_NS, and ph0's frequency is taken over five
# periods from its sixth rising edge, which holds down to about 90 MHz.
RUN_NS = 130
FIRST_RISE = 6
PERIODS = 5

# transistor points beside the model, as in the model bench
OSC_START_NS = 12
OSC_PERIODS = 6


def sweep_deck(card, vdd, osdi, codes, marker):
    """A plain deck of the model alone that runs every (coarse, fine) in codes and echoes f_cC_fF in Hz.

    It touches marker when the last run is done, so that a deck cut short
    leaves no marker.
    """
    params = " ".join(f"{name}={value}" for name, value in card.items())
    lines = [
        "* AUCRO model sweep over trim codes",
        f".model aucro_va aucro {params}",
        f"vsupply vdd 0 {vdd}",
        "* the host's reference as in the bench fixture, 10 uA with 10 Meg",
        "iref 0 iref 10u",
        "rref vdd iref 10meg",
        "* enable and trim pins through 1k, as the host drives them in the bench fixture",
        f"ven enhost 0 pwl(0 0 1n 0 1.1n {vdd})",
        "ren enhost en 1k",
    ]
    for pin in ("c4", "c3", "c2", "c1", "c0", "f3", "f2", "f1", "f0"):
        lines += [f"v{pin} {pin}host 0 0", f"r{pin} {pin}host {pin} 1k"]
    lines += [
        "nmodel vdd 0 iref en c4 c3 c2 c1 c0 f3 f2 f1 f0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 aucro_va",
        *(f"cload{k} ph{k} 0 20f" for k in range(8)),
        ".control",
        f"pre_osdi {osdi}",
    ]
    half = vdd / 2
    for coarse, fine in codes:
        lines += [f"alter vc{bit} dc={vdd * ((coarse >> bit) & 1)}" for bit in range(5)]
        lines += [f"alter vf{bit} dc={vdd * ((fine >> bit) & 1)}" for bit in range(4)]
        lines += [
            f"tran 10p {RUN_NS}n",
            f"meas tran first when v(ph0)={half} rise={FIRST_RISE}",
            f"meas tran last when v(ph0)={half} rise={FIRST_RISE + PERIODS}",
            f"let f = {PERIODS}/(last-first)",
            f"echo f_c{coarse}_f{fine} = $&f",
            "unlet first last f",
            "destroy all",
        ]
    lines += [f"shell touch {marker}", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(environment):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; make model compiles it")
    values, _, _, card = block_parameters(environment)

    # the model over every code, in one ngspice session
    codes = [(coarse, fine) for coarse in COARSE_CODES for fine in FINE_CODES]
    deck = environment.folder / "sweep.sp"
    marker = environment.folder / "sweep.done"
    deck.write_text(sweep_deck(card, environment.vdd, OSDI, codes, marker))
    log = run(deck, marker)
    names = [f"f_c{coarse}_f{fine}" for coarse, fine in codes]
    found = parse_values(log.read_text(errors="replace"), names)
    table = environment.folder / "sweep.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["coarse", "fine", "f_mhz"])
        for coarse, fine in codes:
            writer.writerow([coarse, fine, f"{found[f'f_c{coarse}_f{fine}'] * 1e-6:.4f}"])

    # transistor points at coarse 0, 15 and 31, fine 8
    points = environment.folder / "points.csv"
    with open(points, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["coarse", "fine", "f_mhz"])
        for coarse in CODES:
            model_mhz = found[f"f_c{coarse}_f{FINE_MID}"] * 1e-6
            tstop = max(30, math.ceil(OSC_START_NS + OSC_PERIODS * 1e3 / (0.8 * model_mhz)))
            output = simulate(OSC, environment, f"transistors_c{coarse}",
                              {**trim_values(coarse, FINE_MID), "tstop": f"{tstop}n"})
            f_mhz = phases(output, environment.vdd, OSC_START_NS * 1e-9).f_mhz
            writer.writerow([coarse, FINE_MID, f"{f_mhz:.4f}"])
            values[f"f_transistors_c{coarse}_mhz"] = f_mhz

    curve = [found[f"f_c{coarse}_f{FINE_MID}"] * 1e-6 for coarse in COARSE_CODES]
    values.update({"f_model_c0_mhz": curve[0], "f_model_c31_mhz": curve[-1],
                   "coarse_monotonic": int(all(b > a for a, b in zip(curve, curve[1:]))),
                   "runs": len(codes), "cpu_s": cpu_seconds()})
    return values


if __name__ == "__main__":
    sys.exit(main(sweep))
