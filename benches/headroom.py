#!/usr/bin/env python3
"""headroom bench: Vds minus Vdsat of every current source, cascode and mirror device."""

import re
import sys
from pathlib import Path

from aucro.bench import BenchError, compose, cpu_seconds, main, run, trim_values
from aucro.printed import parse_values

DECK = Path(__file__).with_name("headroom.sp")

# Coarse 31 gives the largest loop current. Fine 15 gives the largest fine
# current since the fine units feed the latch NMOS, and fine 0 is kept as the
# case that the design review names.
COARSE = 31
FINE_CODES = (0, 15)

# devices that must stay saturated, by instance of the top level and device name
ROLES = {
    "xbias": r"M(NR|NA|NK|PA|PAC|PT)",
    "xcoarse": r"M(PB|PBC|PU\d|PC\d)",
    "xfine": r"M(PB|PBC|PU\d|PO\d|PD\d)",
    "xcore": r"M(NDC|NMC|PDC|NDF|NMF|PDF|PS\d|NS\d|PLC\d|PLF\d|NLC\d|NLF\d)",
}
CELLS = {"xbias": "aucro_bias", "xcoarse": "aucro_dac5", "xfine": "aucro_dac4", "xcore": "aucro_core"}

# a device that carries less than this is off in the snapshot and is not judged
MIN_CURRENT_A = 0.5e-6
DEVICE = re.compile(r"^x(m\w+)\s.*\b(sky130_fd_pr__[np]fet_01v8)\b", re.IGNORECASE)


def devices(netlist):
    """(instance path, model) of the judged devices, read from the cell netlist."""
    text = Path(netlist).read_text()
    found = []
    for instance, cell in CELLS.items():
        body = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not body:
            raise BenchError(f"{netlist} holds no subcircuit {cell}")
        pattern = re.compile(ROLES[instance] + r"\Z", re.IGNORECASE)
        names = [(match.group(1), match.group(2)) for match in map(DEVICE.match, body.group(0).splitlines())
                 if match and pattern.match(match.group(1))]
        if not names:
            raise BenchError(f"no judged device found in {cell}")
        found += [(f"xdut.{instance}.x{name.lower()}", model) for name, model in names]
    return found


def margins(environment, judged, fine):
    """Vds minus Vdsat (mV) of every judged device that conducts, at coarse 31 and the given fine code."""
    lines = []
    for index, (path, model) in enumerate(judged):
        handle = f"@m.{path}.m{model}"
        lines.append(f"echo d{index}_vds = \"$&{handle}[vds]\"")
        lines.append(f"echo d{index}_vdsat = \"$&{handle}[vdsat]\"")
        lines.append(f"echo d{index}_id = \"$&{handle}[id]\"")
    lines += [f"echo node{i}_v = \"$&v(xdut.n{i})\"" for i in range(8)]
    deck, output = compose(DECK, environment, f"headroom_f{fine}", trim_values(COARSE, fine))
    deck.write_text(deck.read_text().replace("PRINT_LINES", "\n".join(lines) + "\nwrite " + str(output)))
    log = run(deck, output)
    printed = parse_values(log.read_text(errors="replace"),
                           [f"d{index}_{item}" for index in range(len(judged)) for item in ("vds", "vdsat", "id")]
                           + [f"node{i}_v" for i in range(8)])

    values = {f"f{fine}_node{i}_v": printed[f"node{i}_v"] for i in range(8)}
    for index, (path, _) in enumerate(judged):
        if abs(printed[f"d{index}_id"]) < MIN_CURRENT_A:
            continue
        name = path.replace("xdut.", "").replace(".", "_")
        values[f"f{fine}_{name}_mv"] = 1e3 * (abs(printed[f"d{index}_vds"]) - abs(printed[f"d{index}_vdsat"]))
    return values


def headroom(environment):
    judged = devices(environment.netlist)
    values = {}
    for fine in FINE_CODES:
        values.update(margins(environment, judged, fine))
    judged_margins = [value for name, value in values.items() if name.endswith("_mv")]
    if not judged_margins:
        raise BenchError("every judged device is off")
    values["min_margin_mv"] = min(judged_margins)
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    sys.exit(main(headroom))
