"""Print the extracted capacitance of each ring node and their spread."""

import argparse
import re
import sys
from pathlib import Path

NODES = [f"n{i}" for i in range(8)]
LIMIT_PCT = 0.5
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def parse_value(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def node_caps(path):
    """Total wiring capacitance on each ring node, ground and coupling alike, in F."""
    totals = dict.fromkeys(NODES, 0.0)
    seen = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise ValueError(f"short capacitor line: {line}")
        seen = True
        value = parse_value(fields[3])
        for node in fields[1:3]:
            if node in totals:
                totals[node] += value
    if not seen:
        raise ValueError(f"{path} holds no capacitors")
    missing = [node for node, value in totals.items() if value <= 0]
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/aucro_core.spice")
    args = parser.parse_args()
    try:
        totals = node_caps(args.netlist)
    except (OSError, ValueError) as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    values = list(totals.values())
    mean = sum(values) / len(values)
    spread = (max(values) - min(values)) / mean * 100
    for node, value in totals.items():
        print(f"{node}  {value * 1e15:8.3f} fF  {(value / mean - 1) * 100:+6.3f} %")
    print(f"spread {spread:.3f} % of the mean {mean * 1e15:.3f} fF (limit {LIMIT_PCT} %)")
    return 0 if spread <= LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
