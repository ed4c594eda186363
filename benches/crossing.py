#!/usr/bin/env python3
"""crossing bench: the stacks that drive n1, at the instants n1 crosses vdd/2."""

import sys
from pathlib import Path

import numpy as np

from aucro.bench import BenchError, compose, cpu_seconds, main, run, trim_values
from aucro.bench.trim import FINE_MID, search_coarse
from aucro.edges import falling_edges, rising_edges
from aucro.netlist import channel_chains
from aucro.wrdata import read_wrdata

DECK = Path(__file__).with_name("crossing.sp")
OSC = Path(__file__).with_name("osc.sp")
RUN_NS = 20
START_NS = 12
CORE = "aucro_core"
INSTANCE = "xdut.xcore"
NODE = 1
RING = {f"n{k}" for k in range(8)}
CONTROLS = {"run", "runb", "vdd", "vss"}
PARAMETERS = ("vds", "vdsat", "id")


def handle(device, parameter):
    name, _, _, _, model = device
    return f"@m.{INSTANCE}.{name.lower()}.m{model.lower()}[{parameter}]"


def switching_chains(netlist):
    """(label, edge, switches, starving, node devices) of each stack that drives n1 and switches.

    A chain of nfets pulls n1 down at its falling crossing and a chain of
    pfets pulls it up at its rising one. Devices gated by a ring node switch,
    devices gated by neither a ring node nor run, runb or a rail starve, and
    the node devices are those whose drain or source is n1.
    """
    previous, opposite = f"n{(NODE - 1) % 8}", f"n{(NODE + 4) % 8}"
    chains = []
    for chain in channel_chains(netlist, CORE, f"n{NODE}"):
        switches = [device for device in chain if device[2] in RING]
        if not switches:
            continue
        gates = {device[2] for device in switches}
        label = "loop" if gates == {previous} else "latch" if gates == {opposite} else None
        if label is None:
            raise BenchError(f"a stack at n{NODE} is switched by {sorted(gates)}")
        kinds = {"nfet" in device[4].lower() for device in chain}
        if len(kinds) != 1:
            raise BenchError(f"the {label} stack at n{NODE} mixes nfets and pfets")
        edge = "fall" if kinds.pop() else "rise"
        starving = [device for device in chain if device[2] not in RING | CONTROLS]
        node_devices = [device for device in chain if f"n{NODE}" in (device[1], device[3])]
        if not starving:
            raise BenchError(f"the {label} stack at n{NODE} has no starving device")
        chains.append((label, edge, switches, starving, node_devices))
    if not chains:
        raise BenchError(f"no switching stack drives n{NODE}")
    return chains


def crossing(environment):
    code, _ = search_coarse(OSC, environment)
    chains = switching_chains(environment.netlist.read_text())
    devices = {device[0]: device for _, _, switches, starving, node in chains for device in switches + starving + node}
    previous = f"v(xdut.n{(NODE - 1) % 8})"
    vectors = ["v(xdut.n1)", previous] + [handle(device, parameter) for device in devices.values() for parameter in PARAMETERS]

    deck, output = compose(DECK, environment, f"crossing_c{code}", {**trim_values(code, FINE_MID),
                                                                     "tstop": f"{RUN_NS}n"})
    text = deck.read_text()
    text = text.replace("SAVE_LINES", "save " + " ".join(vectors))
    text = text.replace("WRDATA_LINES", f"wrdata {output} " + " ".join(vectors))
    deck.write_text(text)
    run(deck, output)
    time, columns = read_wrdata(output, vectors)

    # the last whole period of n1
    half = environment.vdd / 2
    node = columns["v(xdut.n1)"]
    instants = {}
    for edge, finder in (("fall", falling_edges), ("rise", rising_edges)):
        found = finder(time, node, half)
        found = found[found >= START_NS * 1e-9]
        if len(found) < 2:
            raise BenchError(f"n1 crosses vdd/2 {len(found)} times ({edge}) after {START_NS} ns, two needed")
        instants[edge] = found[-2]

    def at(device, parameter, edge):
        return float(np.interp(instants[edge], time, columns[handle(device, parameter)]))

    # The loop stage's input crosses the other way before n1 does. Charge
    # stored between a switch and its starving device reaches the node in
    # that window, so the node device then moves more charge than the
    # starving devices do.
    def charge(device, edge):
        finder = rising_edges if edge == "fall" else falling_edges
        inputs = finder(time, columns[previous], half)
        inputs = inputs[inputs < instants[edge]]
        if not len(inputs):
            raise BenchError(f"the input of the loop stage never crosses before the {edge} of n1")
        window = (time >= inputs[-1]) & (time <= instants[edge])
        current = np.abs(columns[handle(device, "id")][window])
        return float(np.sum(np.diff(time[window]) * (current[1:] + current[:-1]) / 2))

    values = {"coarse_code": code}
    for label, edge, switches, starving, node_devices in chains:
        for device in starving + switches:
            margin = abs(at(device, "vds", edge)) - abs(at(device, "vdsat", edge))
            values[f"{edge}_{label}_{device[0].lower()}_margin_mv"] = 1e3 * margin
        starving_current = sum(abs(at(device, "id", edge)) for device in starving)
        if not starving_current > 0:
            raise BenchError(f"the starving devices of the {label} stack carry no current at the {edge}")
        node_current = sum(abs(at(device, "id", edge)) for device in node_devices)
        values[f"{edge}_{label}_current_ratio"] = node_current / starving_current
        values[f"{edge}_{label}_starving_ua"] = 1e6 * starving_current
        if label == "loop":
            values[f"{edge}_{label}_charge_ratio"] = (sum(charge(device, edge) for device in node_devices)
                                                      / sum(charge(device, edge) for device in starving))
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    sys.exit(main(crossing))
