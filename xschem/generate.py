#!/usr/bin/env python3
"""Write the xschem schematic and symbol of each leaf cell from its device table."""

import argparse
import importlib.util
import math
import os
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_DIR = ROOT / "xschem" / "cells"
KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "sky130_fd_pr"

FILE_HEADER = "v {xschem version=3.4.7 file_version=1.2}"
NET = re.compile(r"[a-z][a-z0-9_]*\Z")
DEVICE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
DIRECTIONS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# device kinds
# The table sizes map onto the kit symbol attributes. The MIM capacitor
# symbol calls its multiplier MF. The MOS symbols derive ad/as/pd/ps/nrd/nrs
# from W and nf in their own template, so the instances leave those out and
# the netlist keeps the kit formulas.
MOS = dict(prefix="M", terminals=("d", "g", "s", "b"), optional={},
           sizes={"W": "W", "L": "L", "nf": "nf", "mult": "mult"})
RESISTOR = dict(prefix="R", terminals=("p", "m", "b"), optional={"mult": 1},
                sizes={"L": "L", "mult": "mult"})
CAPACITOR = dict(prefix="C", terminals=("c0", "c1"), optional={"mult": 1},
                 sizes={"W": "W", "L": "L", "mult": "MF"})
MODELS = {
    "nfet_01v8": MOS,
    "pfet_01v8": MOS,
    "res_high_po_0p35": RESISTOR,
    "res_high_po_0p69": RESISTOR,
    "res_high_po_1p41": RESISTOR,
    "res_xhigh_po_0p35": RESISTOR,
    "cap_mim_m3_1": CAPACITOR,
}
INTEGER_SIZES = ("nf", "mult")

# kit limits of the 1.8 V MOS devices, in um
MOS_MIN_L = 0.15
MOS_MIN_FINGER_W = 0.42

# schematic grid
COLUMNS = 6
COLUMN_PITCH = 480
ROW_PITCH = 320
DEVICE_X = 360
PIN_PITCH = 40
WHY_WIDTH = 40
STUB = 20

# A pin on the right of a kit symbol gets a long stub, because the symbol
# prints its model and sizes there and a label at the pin would cover them.
RIGHT_STUB = 100


class TableError(Exception):
    pass


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such cell table")

    spec = importlib.util.spec_from_file_location(f"cell_table_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    folder = str(path.resolve().parent)
    sys.path.insert(0, folder)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise TableError(f"{path}: {type(error).__name__}: {error}") from error
    finally:
        sys.path.remove(folder)

    for key in ("NAME", "PINS", "DEVICES"):
        if not hasattr(module, key):
            raise TableError(f"{path}: {key} is not defined")
    return check_cell(path, module.NAME, module.PINS, module.DEVICES)


def check_cell(path, name, pins, devices):
    if not isinstance(name, str) or not NET.match(name):
        raise TableError(f"{path}: NAME {name!r} is not a lower-case identifier")
    if name != path.stem:
        raise TableError(f"{path}: NAME {name!r} must match the file name {path.stem!r}")

    # ports
    if not isinstance(pins, (list, tuple)) or not pins:
        raise TableError(f"{path}: PINS must be a non-empty list of (net, direction)")
    ports = []
    for pin in pins:
        if not isinstance(pin, (list, tuple)) or len(pin) != 2:
            raise TableError(f"{path}: pin {pin!r} is not a (net, direction) pair")
        net, direction = pin
        check_net(path, "PINS", net)
        if direction not in DIRECTIONS:
            raise TableError(f"{path}: pin {net!r} has direction {direction!r}, "
                             f"expected one of {', '.join(DIRECTIONS)}")
        if any(net == port for port, _ in ports):
            raise TableError(f"{path}: pin {net!r} is listed twice")
        ports.append((net, direction))

    # devices
    if not isinstance(devices, (list, tuple)) or not devices:
        raise TableError(f"{path}: DEVICES must be a non-empty list")
    checked = []
    names = set()
    for index, device in enumerate(devices):
        entry = check_device(path, index, device)
        # SPICE names are case-insensitive, so M1 and m1 would collide.
        if entry["name"].upper() in names:
            raise TableError(f"{path}: device name {entry['name']!r} is used twice")
        names.add(entry["name"].upper())
        checked.append(entry)

    # connectivity
    users = {}
    for entry in checked:
        for terminal in entry["kind"]["terminals"]:
            users.setdefault(entry[terminal], []).append(f"{entry['name']}.{terminal}")
    port_nets = [net for net, _ in ports]
    for net in port_nets:
        if net not in users:
            raise TableError(f"{path}: pin {net!r} connects to no device")
    for net, terminals in users.items():
        if net not in port_nets and len(terminals) == 1:
            raise TableError(f"{path}: net {net!r} is dangling, only {terminals[0]} connects to it")

    return dict(name=name, path=path, pins=ports, devices=checked)


def check_net(path, where, net):
    if not isinstance(net, str) or not NET.match(net):
        raise TableError(f"{path}: {where}: net name {net!r} must be a lower-case identifier "
                         f"(letters, digits and underscores, starting with a letter)")


def check_device(path, index, device):
    if not isinstance(device, dict):
        raise TableError(f"{path}: DEVICES[{index}] is not a dict")
    name = device.get("name")
    if not isinstance(name, str) or not DEVICE_NAME.match(name):
        raise TableError(f"{path}: DEVICES[{index}]: name {name!r} is missing or not an identifier")
    label = f"{path}: device {name}"

    model = device.get("model")
    if model not in MODELS:
        raise TableError(f"{label}: unknown model {model!r}, supported: {', '.join(MODELS)}")
    kind = MODELS[model]
    if not name.upper().startswith(kind["prefix"]):
        raise TableError(f"{label}: the name of a {model} must start with {kind['prefix']}")

    fields = ("why", *kind["terminals"], *kind["sizes"])
    unknown = sorted(str(key) for key in set(device) - {"name", "model", *fields})
    if unknown:
        raise TableError(f"{label}: unknown field(s) {', '.join(unknown)} for {model}")
    missing = [key for key in fields if key not in device and key not in kind["optional"]]
    if missing:
        raise TableError(f"{label}: missing field(s) {', '.join(missing)}")

    entry = dict(kind["optional"], **device, kind=kind)

    if not isinstance(entry["why"], str) or not entry["why"].strip():
        raise TableError(f"{label}: why must be a non-empty string")
    for terminal in kind["terminals"]:
        check_net(path, f"device {name} terminal {terminal}", entry[terminal])
    for size in kind["sizes"]:
        value = entry[size]
        if size in INTEGER_SIZES:
            if type(value) is not int or value < 1:
                raise TableError(f"{label}: {size} must be a positive integer, got {value!r}")
        elif type(value) not in (int, float) or not math.isfinite(value) or value <= 0:
            raise TableError(f"{label}: {size} must be a positive number in um, got {value!r}")
    if kind is MOS:
        if entry["L"] < MOS_MIN_L or entry["W"] / entry["nf"] < MOS_MIN_FINGER_W:
            raise TableError(f"{label}: L must be at least {MOS_MIN_L} um and W/nf at least "
                             f"{MOS_MIN_FINGER_W} um (sizes are in um)")
    return entry


def number(value):
    if float(value).is_integer():
        return str(int(value))
    return repr(float(value))


def quote(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def kit_pins(model):
    """Pins of a kit device symbol as {name: (x, y)}, in the symbol's own order."""
    symbol = KIT_SYMBOLS / f"{model}.sym"
    if not symbol.is_file():
        raise TableError(f"{symbol}: kit symbol not found, check PDK_ROOT")
    pins = {}
    for line in symbol.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            pins[match.group(5).lower()] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def source_note(cell):
    path = cell["path"].resolve()
    source = path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.name
    return f"Generated by xschem/generate.py from {source}. Edit the table, not this file."


def schematic(cell):
    lines = [FILE_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{quote(source_note(cell))}}} 0 -160 0 0 0.4 0.4 {{}}",
             f"T {{{cell['name']}}} 0 -110 0 0 0.6 0.6 {{}}"]
    wires = []

    # ports
    for index, (net, direction) in enumerate(cell["pins"], start=1):
        lines.append(f"C {{{DIRECTIONS[direction]}.sym}} 0 {(index - 1) * PIN_PITCH} 0 0 "
                     f"{{name=p{index} lab={net} sim_pinnumber={index}}}")

    # devices, each terminal on a short stub ending in a net label
    labels = 0
    for index, device in enumerate(cell["devices"]):
        kind = device["kind"]
        x = DEVICE_X + (index % COLUMNS) * COLUMN_PITCH
        y = (index // COLUMNS) * ROW_PITCH
        attributes = [f"name={device['name']}", f"model={device['model']}"]
        attributes += [f"{attribute}={number(device[size])}" for size, attribute in kind["sizes"].items()]
        attributes.append("spiceprefix=X")
        lines.append(f"C {{sky130_fd_pr/{device['model']}.sym}} {x} {y} 0 0 {{{' '.join(attributes)}}}")

        pins = kit_pins(device["model"])
        for terminal in kind["terminals"]:
            if terminal not in pins:
                raise TableError(f"kit symbol {device['model']}.sym has no pin {terminal.upper()}")
            px, py = pins[terminal]
            if abs(py) > abs(px):
                dx, dy, flip = 0, math.copysign(STUB, py), 1
            elif px > 0:
                dx, dy, flip = RIGHT_STUB, 0, 1
            else:
                dx, dy, flip = -STUB, 0, 0
            start = f"{number(x + px)} {number(y + py)}"
            end = f"{number(x + px + dx)} {number(y + py + dy)}"
            net = device[terminal]
            labels += 1
            wires.append(f"N {start} {end} {{lab={net}}}")
            lines.append(f"C {{lab_pin.sym}} {end} 0 {flip} {{name=l{labels} sig_type=std_logic lab={net}}}")

        why = "\n".join(textwrap.wrap(device["why"], WHY_WIDTH, break_on_hyphens=False))
        lines.append(f"T {{{quote(why)}}} {x - 60} {y + 70} 0 0 0.25 0.25 {{layer=8}}")

    return "\n".join(lines + wires) + "\n"


def symbol(cell):
    half_width = 140
    left = [net for net, direction in cell["pins"] if direction == "in"]
    right = [net for net, direction in cell["pins"] if direction != "in"]
    top = -20
    bottom = max(len(left), len(right)) * 20

    lines = [
        FILE_HEADER,
        "G {}",
        "K {type=subcircuit",
        'format="x@name @pinlist @symname"',
        'template="name=u1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-half_width} {top} {half_width} {top} {{}}",
        f"L 4 {-half_width} {bottom} {half_width} {bottom} {{}}",
        f"L 4 {-half_width} {top} {-half_width} {bottom} {{}}",
        f"L 4 {half_width} {top} {half_width} {bottom} {{}}",
    ]

    # pins in PINS order, inputs on the left
    for index, (net, direction) in enumerate(cell["pins"], start=1):
        if direction == "in":
            sign, y, align = -1, left.index(net) * 20, 0
        else:
            sign, y, align = 1, right.index(net) * 20, 1
        tip = sign * (half_width + 20)
        lines += [
            f"B 5 {tip - 2.5} {y - 2.5} {tip + 2.5} {y + 2.5} "
            f"{{name={net} dir={direction} pinnumber={index} sim_pinnumber={index}}}",
            f"L 4 {sign * half_width} {y} {tip} {y} {{}}",
            f"T {{{net}}} {sign * (half_width - 5)} {y - 6} 0 {align} 0.2 0.2 {{}}",
        ]

    lines += [
        f"T {{@symname}} {-half_width} {top - 30} 0 0 0.3 0.3 {{}}",
        f"T {{@name}} {half_width} {top - 30} 0 1 0.3 0.3 {{}}",
        f"T {{{quote(source_note(cell))}}} {-half_width} {bottom + 10} 0 0 0.1 0.1 {{layer=8}}",
    ]
    return "\n".join(lines) + "\n"


def table_paths(arguments):
    if not arguments:
        paths = sorted(path for path in CELL_DIR.glob("*.py") if not path.name.startswith("_"))
        if not paths:
            raise TableError(f"{CELL_DIR}: no cell tables found")
        return paths
    return [Path(argument) if argument.endswith(".py") else CELL_DIR / f"{argument}.py"
            for argument in arguments]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "xschem",
                        help="folder for the .sch and .sym files (default: xschem/)")
    parser.add_argument("tables", nargs="*",
                        help="cell names in xschem/cells or paths of table files (default: every cell)")
    arguments = parser.parse_args()

    # Loading a table must not leave a __pycache__ folder among the cells.
    sys.dont_write_bytecode = True

    outputs = {}
    try:
        for path in table_paths(arguments.tables):
            cell = load_table(path)
            if cell["name"] in outputs:
                raise TableError(f"{path}: cell {cell['name']} is given twice")
            outputs[cell["name"]] = (schematic(cell), symbol(cell))
    except TableError as error:
        print(f"generate.py: error: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, (sch, sym) in outputs.items():
        (arguments.out / f"{name}.sch").write_text(sch)
        (arguments.out / f"{name}.sym").write_text(sym)
        print(f"generate.py: wrote {arguments.out / name}.sch and .sym")
    return 0


if __name__ == "__main__":
    sys.exit(main())
