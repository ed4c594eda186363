#!/usr/bin/env python3
"""Compare a netlist written by xschem with the cell table it was drawn from."""

import re
import sys
from pathlib import Path

# Keep the import of the generator from leaving a __pycache__ in xschem/.
sys.dont_write_bytecode = True
import generate  # noqa: E402

PARAMETER = re.compile(r"(\w+)=('[^']*'|\"[^\"]*\"|\S+)")


def read_netlist(path):
    """Return the logical lines of a SPICE netlist, continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return [line for line in lines if line]


def parse_element(line):
    first = re.search(r"\s\w+=", line)
    head = line[:first.start()] if first else line
    words = head.split()
    parameters = {key.lower(): value for key, value in PARAMETER.findall(line[len(head):])}
    return dict(name=words[0], nodes=words[1:-1], model=words[-1], parameters=parameters)


def problems(cell, path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        return [f"{path}: xschem wrote no netlist"]
    lines = read_netlist(path)
    found = []

    # framing
    subckts = [line.split() for line in lines if line.lower().startswith(".subckt")]
    expected = [cell["name"]] + [net for net, _ in cell["pins"]]
    if len(subckts) != 1 or subckts[0][1:] != expected:
        found.append(f"expected one '.subckt {' '.join(expected)}', found {[' '.join(s) for s in subckts]}")
    if not any(line.lower() == ".ends" for line in lines):
        found.append("no .ends line")
    for line in lines:
        command = line.split()[0].lower()
        if command in (".end", ".include", ".inc", ".lib"):
            found.append(f"unexpected line '{line}'")
        if "IS MISSING" in line:
            found.append(f"xschem could not find a symbol: '{line}'")

    # devices
    elements = {}
    for line in lines:
        if line[0] not in "*.":
            element = parse_element(line)
            elements[element["name"].upper()] = element
    for device in cell["devices"]:
        instance = "X" + device["name"].upper()
        element = elements.pop(instance, None)
        if element is None:
            found.append(f"{device['name']}: no {instance} line")
            continue
        model = "sky130_fd_pr__" + device["model"]
        if element["model"] != model:
            found.append(f"{device['name']}: model {element['model']}, expected {model}")
        order = [pin for pin in generate.kit_pins(device["model"]) if pin in device["kind"]["terminals"]]
        nets = [device[terminal] for terminal in order]
        if element["nodes"] != nets:
            found.append(f"{device['name']}: nodes {element['nodes']}, expected {nets} ({' '.join(order)})")
        for size, attribute in device["kind"]["sizes"].items():
            value = element["parameters"].get(attribute.lower())
            try:
                matches = value is not None and float(value) == float(device[size])
            except ValueError:
                matches = False
            if not matches:
                found.append(f"{device['name']}: {attribute}={value}, expected {generate.number(device[size])}")
    for name in elements:
        found.append(f"{name}: not in the cell table")
    return [f"{path}: {problem}" for problem in found]


def main():
    if len(sys.argv) != 3:
        print("usage: check_netlist.py TABLE.py NETLIST", file=sys.stderr)
        return 2
    try:
        cell = generate.load_table(sys.argv[1])
        found = problems(cell, sys.argv[2])
    except generate.TableError as error:
        found = [str(error)]
    for problem in found:
        print(f"check_netlist.py: error: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
