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
    cell = check_cell(path, module.NAME, module.PINS, module.DEVICES)
    cell["groups"] = check_groups(path, getattr(module, "GROUPS", None), cell["devices"])
    return cell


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


# schematic grid
# Every column of a group has a vertical spine through the drain and source
# pins of its stack. Gates and resistor bodies sit to its left, where each
# net that is wired within the column gets its own vertical track, and the
# kit symbols print their texts to its right.
RAILS = {"vdd": "top", "vss": "bottom"}
ROW_PITCH = 120
TRACK_PITCH = 10
BUS_PITCH = 20
FIRST_TRACK = 60
JOG = 10
COLUMN_GAP = 40
SYMBOL_TEXT = 130
WHY_X = 120
WHY_WIDTH = 30
GROUP_GAP_X = 120
GROUP_GAP_Y = 140
SHEET_X = 260
PIN_PITCH = 40
TITLE_Y = -80
LABEL_CHAR = 9
WHY_CHAR = 6

# A body on a rail is written as the body attribute of the kit's
# three-terminal symbol, which prints the rail name next to the device and
# keeps the netlist line of the four-terminal symbol.
THREE_TERMINAL = {"nfet_01v8": "nfet3_01v8", "pfet_01v8": "pfet3_01v8"}
GROUP_KEYS = {"title", "columns", "row", "why"}


class LayoutError(TableError):
    pass


def check_groups(path, groups, devices):
    names = {device["name"] for device in devices}
    if groups is None:
        return [dict(title="", row=0, why=True, columns=auto_columns(devices))]
    if not isinstance(groups, (list, tuple)) or not groups:
        raise TableError(f"{path}: GROUPS must be a non-empty list of dicts")
    placed = set()
    checked = []
    for index, group in enumerate(groups):
        if not isinstance(group, dict) or not {"title", "columns"} <= set(group) or set(group) - GROUP_KEYS:
            raise TableError(f"{path}: GROUPS[{index}] needs title and columns, and may have row and why")
        columns = group["columns"]
        if not isinstance(columns, (list, tuple)) or not columns:
            raise TableError(f"{path}: group {group['title']!r} has no columns")
        for column in columns:
            if not isinstance(column, (list, tuple)) or not any(column):
                raise TableError(f"{path}: group {group['title']!r} has an empty column")
            for name in column:
                if name is None:
                    continue
                if name not in names:
                    raise TableError(f"{path}: group {group['title']!r} places unknown device {name!r}")
                if name in placed:
                    raise TableError(f"{path}: device {name} is placed twice")
                placed.add(name)
        row = group.get("row", 0)
        if type(row) is not int or row < 0:
            raise TableError(f"{path}: group {group['title']!r} has row {row!r}")
        why = group.get("why", True)
        if type(why) not in (bool, int) or why < 0:
            raise TableError(f"{path}: group {group['title']!r} has why {why!r}, "
                             f"expected True, False or a number of columns")
        checked.append(dict(title=str(group["title"]), row=row, why=why,
                            columns=[list(column) for column in columns]))
    missing = [device["name"] for device in devices if device["name"] not in placed]
    if missing:
        raise TableError(f"{path}: device(s) {', '.join(missing)} are in no group")
    return checked


def roles(device):
    """Side of the column on which each terminal of a device sits."""
    kind = device["kind"]
    if kind is MOS:
        top, bottom = ("s", "d") if device["model"].startswith("pfet") else ("d", "s")
        return {top: "top", bottom: "bottom", "g": "left", "b": "right"}
    if kind is RESISTOR:
        return {"p": "top", "m": "bottom", "b": "left"}
    return {"c0": "top", "c1": "bottom"}


def auto_columns(devices):
    """Stack devices whose bottom and top terminals share a net other than a rail."""
    def end(device, side):
        return next(device[terminal] for terminal, role in roles(device).items() if role == side)

    remaining = list(devices)
    columns = []
    while remaining:
        column = [remaining.pop(0)]
        grown = True
        while grown:
            grown = False
            for device in remaining:
                if end(column[-1], "bottom") not in RAILS and end(device, "top") == end(column[-1], "bottom"):
                    column.append(device)
                elif end(column[0], "top") not in RAILS and end(device, "bottom") == end(column[0], "top"):
                    column.insert(0, device)
                else:
                    continue
                remaining.remove(device)
                grown = True
                break
        columns.append([device["name"] for device in column])
    return columns


def placement(device):
    """Kit symbol, its origin from the spine, and terminal offsets from the spine."""
    model = device["model"]
    three = device["kind"] is MOS and device["b"] in RAILS
    name = THREE_TERMINAL[model] if three else model
    shift = -20 if device["kind"] is MOS else 0
    pins = {terminal: (px + shift, py) for terminal, (px, py) in kit_pins(name).items()}
    terminals = [terminal for terminal in device["kind"]["terminals"] if not (three and terminal == "b")]
    for terminal in terminals:
        if terminal not in pins:
            raise TableError(f"kit symbol {name}.sym has no pin {terminal.upper()}")
        side = roles(device)[terminal]
        px, py = pins[terminal]
        if (side in ("top", "bottom") and px != 0) or (side == "top") != (py < 0 and px == 0):
            raise TableError(f"kit symbol {name}.sym: pin {terminal.upper()} is not where the layout expects it")
    return name, shift, {terminal: pins[terminal] for terminal in terminals}


def label_width(net):
    return -(-(LABEL_CHAR * len(net) + 20) // 10) * 10


class Drawing:
    def __init__(self):
        self.instances = []
        self.wires = []
        self.labels = []
        self.names = {}
        self.texts = []

    def wire(self, x1, y1, x2, y2, net):
        if (x1, y1) != (x2, y2):
            self.wires.append((x1, y1, x2, y2, net))

    def label(self, x, y, net, flip=0):
        self.labels.append((x, y, net, flip))

    def moved(self, dx, dy):
        moved = Drawing()
        moved.instances = [(device, symbol, x + dx, y + dy) for device, symbol, x, y in self.instances]
        moved.wires = [(x1 + dx, y1 + dy, x2 + dx, y2 + dy, net) for x1, y1, x2, y2, net in self.wires]
        moved.labels = [(x + dx, y + dy, net, flip) for x, y, net, flip in self.labels]
        moved.names = {net: (x + dx, y + dy) for net, (x, y) in self.names.items()}
        moved.texts = [(text, x + dx, y + dy, size, layer) for text, x, y, size, layer in self.texts]
        return moved


def draw_group(group, devices, external):
    columns = [[devices[name] if name else None for name in column] for column in group["columns"]]
    rows = max(len(column) for column in columns)
    row_y = [ROW_PITCH * r for r in range(rows)]

    # clusters: a stack junction, a pin dropped to its rail, or a lone pin
    clusters = {}
    junctions = []
    drops = []
    pins_at = {}
    for c, column in enumerate(columns):
        occupied = [r for r, device in enumerate(column) if device]
        for r in occupied:
            pins_at[column[r]["name"]] = placement(column[r])[2]
        joined = set()
        for r in occupied:
            if r + 1 in occupied:
                upper, lower = column[r], column[r + 1]
                bottom = next(t for t, side in roles(upper).items() if side == "bottom")
                top = next(t for t, side in roles(lower).items() if side == "top")
                if upper[bottom] == lower[top]:
                    junction = dict(net=upper[bottom], column=c, y=row_y[r] + ROW_PITCH // 2,
                                    upper=row_y[r] + pins_at[upper["name"]][bottom][1],
                                    lower=row_y[r + 1] + pins_at[lower["name"]][top][1])
                    junctions.append(junction)
                    clusters.setdefault(upper[bottom], []).append(dict(junction, kind="junction"))
                    joined |= {(r, bottom), (r + 1, top)}
        for r in occupied:
            device = column[r]
            for terminal, (px, py) in pins_at[device["name"]].items():
                if (r, terminal) in joined:
                    continue
                net = device[terminal]
                side = roles(device)[terminal]
                rail_side = RAILS.get(net)
                if side == "top" and rail_side == "top" and r == occupied[0]:
                    drops.append((c, row_y[r] + py, net))
                    continue
                if side == "bottom" and rail_side == "bottom" and r == occupied[-1]:
                    drops.append((c, row_y[r] + py, net))
                    continue
                clusters.setdefault(net, []).append(dict(net=net, column=c, kind=side, x=px, pin=row_y[r] + py,
                                                         y=row_y[r] + py + {"top": -JOG, "bottom": JOG}.get(side, 0)))

    # which nets are wired, and where
    rail_nets = [net for net in RAILS if net in clusters or any(net == drop[2] for drop in drops)]
    escapes = {}
    right_labels = []
    for net, found in clusters.items():
        for cluster in found:
            if cluster["kind"] == "right":
                right_labels.append(cluster)
        found = [cluster for cluster in found if cluster["kind"] != "right"]
        if net in RAILS or len(found) >= 2 or (found and net in external):
            escapes[net] = found
    # A bias line that only reaches gates is labelled at each column; a bus
    # under the group would only repeat what the labels say.
    bus_nets = [net for net, found in escapes.items()
                if net not in RAILS and len({e["column"] for e in found}) > 1
                and (net not in external or any(e["kind"] != "left" for e in found))]

    # tracks beside each column; nets with labels end at the outer edge
    slots = [dict() for _ in columns]
    outer_labels = [[] for _ in columns]
    for c in range(len(columns)):
        here = {net: [e for e in found if e["column"] == c] for net, found in escapes.items()}
        here = {net: found for net, found in here.items() if found}
        ordered = ([net for net in RAILS if net in here] + [net for net in bus_nets if net in here]
                   + [net for net in here if net not in RAILS and net not in bus_nets])
        for net in ordered:
            local = net not in RAILS and net not in bus_nets
            if local and len(here[net]) == 1:
                outer_labels[c].append(net)
            else:
                slots[c][net] = -(FIRST_TRACK + TRACK_PITCH * len(slots[c]))
                if local and net in external:
                    outer_labels[c].append(net)
    outer_x = [-(FIRST_TRACK + TRACK_PITCH * len(slots[c])) - (10 if slots[c] else 0) for c in range(len(columns))]
    left_width = [-outer_x[c] + max((label_width(net) for net in outer_labels[c]), default=0)
                  for c in range(len(columns))]

    edge_nets = rail_nets + [net for net in bus_nets if net in external]
    edge = max((label_width(net) for net in edge_nets), default=0)
    shown = [group["why"] is True or (group["why"] is not False and c < group["why"]) for c in range(len(columns))]
    spines = []
    x = edge + 10
    for c in range(len(columns)):
        x += left_width[c] + (COLUMN_GAP if c else 0)
        spines.append(x)
        x += WHY_X + WHY_CHAR * WHY_WIDTH + 20 if shown[c] else SYMBOL_TEXT
    width = x

    # rails and the bus band under the devices
    vdd_y = row_y[0] - 30 - 40
    bus_y = {net: row_y[-1] + 60 + BUS_PITCH * j for j, net in enumerate(bus_nets)}
    vss_y = row_y[-1] + 60 + BUS_PITCH * len(bus_nets)
    rail_y = {"vdd": vdd_y, "vss": vss_y}

    drawing = Drawing()
    for c, column in enumerate(columns):
        for r, device in enumerate(column):
            if device:
                symbol, shift, _ = placement(device)
                drawing.instances.append((device, symbol, spines[c] + shift, row_y[r]))
                if shown[c]:
                    why = "\n".join(textwrap.wrap(device["why"], WHY_WIDTH, break_on_hyphens=False))
                    drawing.texts.append((why, spines[c] + WHY_X, row_y[r] - 30, 0.2, 8))

    for junction in junctions:
        x = spines[junction["column"]]
        drawing.names.setdefault(junction["net"], (x, junction["y"]))
        if junction["net"] in escapes:
            drawing.wire(x, junction["upper"], x, junction["y"], junction["net"])
            drawing.wire(x, junction["y"], x, junction["lower"], junction["net"])
        else:
            drawing.wire(x, junction["upper"], x, junction["lower"], junction["net"])
    for c, y, net in drops:
        drawing.wire(spines[c], y, spines[c], rail_y[net], net)
    for cluster in right_labels:
        x = spines[cluster["column"]] + cluster["x"]
        drawing.wire(x, cluster["y"], x + SYMBOL_TEXT, cluster["y"], cluster["net"])
        drawing.label(x + SYMBOL_TEXT, cluster["y"], cluster["net"], flip=1)

    for net, found in escapes.items():
        for c in sorted({e["column"] for e in found}):
            spine = spines[c]
            mine = sorted((e for e in found if e["column"] == c), key=lambda e: e["y"])
            labelled = net in outer_labels[c]
            for index, escape in enumerate(mine):
                target = outer_x[c] if labelled and index == 0 else slots[c][net]
                if escape["kind"] in ("top", "bottom"):
                    drawing.wire(spine, escape["pin"], spine, escape["y"], net)
                start = spine + escape["x"] if escape["kind"] in ("left",) else spine
                drawing.wire(start, escape["y"], spine + target, escape["y"], net)
                drawing.names.setdefault(net, (spine + target, escape["y"]))
            if labelled:
                drawing.label(spine + outer_x[c], mine[0]["y"], net)
            if net in slots[c]:
                ys = [e["y"] for e in mine]
                if net in RAILS:
                    ys.append(rail_y[net])
                elif net in bus_y:
                    ys.append(bus_y[net])
                drawing.wire(spine + slots[c][net], min(ys), spine + slots[c][net], max(ys), net)

    for net in bus_nets:
        xs = [spines[c] + slots[c][net] for c in range(len(columns)) if net in slots[c]]
        start = edge if net in external else min(xs)
        drawing.wire(start, bus_y[net], max(xs), bus_y[net], net)
        if net in external:
            drawing.label(edge, bus_y[net], net)
    for net in rail_nets:
        drawing.wire(edge, rail_y[net], spines[-1], rail_y[net], net)
        drawing.label(edge, rail_y[net], net)

    if group["title"]:
        drawing.texts.append((group["title"], edge, vdd_y + TITLE_Y, 0.5, 4))
    top = vdd_y + TITLE_Y
    return drawing.moved(0, -top), width, vss_y - top + 20


def layout(cell):
    devices = {device["name"]: device for device in cell["devices"]}
    owners = {}
    for index, group in enumerate(cell["groups"]):
        for column in group["columns"]:
            for name in column:
                if name:
                    device = devices[name]
                    for terminal in device["kind"]["terminals"]:
                        owners.setdefault(device[terminal], set()).add(index)
    ports = {net for net, _ in cell["pins"]}
    external = ports | {net for net, groups in owners.items() if len(groups) > 1}

    sheet = Drawing()
    y = 0
    for row in sorted({group["row"] for group in cell["groups"]}):
        x = SHEET_X
        height = 0
        for group in cell["groups"]:
            if group["row"] != row:
                continue
            drawing, width, tall = draw_group(group, devices, external)
            placed = drawing.moved(x, y)
            for part in ("instances", "wires", "labels", "texts"):
                getattr(sheet, part).extend(getattr(placed, part))
            for net, point in placed.names.items():
                sheet.names.setdefault(net, point)
            x += width + GROUP_GAP_X
            height = max(height, tall)
        y += height + GROUP_GAP_Y
    # Nets that meet no port and no label are named where they are drawn, so
    # the netlist keeps the names of the table.
    labelled = ports | {net for _, _, net, _ in sheet.labels}
    sheet.names = {net: point for net, point in sheet.names.items() if net not in labelled}
    sheet.wires = split_wires(sheet, cell)
    return sheet


def port_points(cell):
    return [(0, (index - 1) * PIN_PITCH, net) for index, (net, _) in enumerate(cell["pins"], start=1)]


def pin_points(sheet):
    points = []
    for device, symbol, x, y in sheet.instances:
        _, shift, pins = placement(device)
        for terminal, (px, py) in pins.items():
            points.append((x - shift + px, y + py, device[terminal]))
    return points


def split_wires(sheet, cell):
    """Break wires at every point that touches them, and stop on any short."""
    points = pin_points(sheet) + [(x, y, net) for x, y, net, _ in sheet.labels] + port_points(cell)
    points += [(x, y, net) for net, (x, y) in sheet.names.items()]
    points += [(x, y, net) for x1, y1, x2, y2, net in sheet.wires for x, y in ((x1, y1), (x2, y2))]

    seen = {}
    for x, y, net in points:
        if seen.setdefault((x, y), net) != net:
            raise LayoutError(f"{cell['name']}: nets {seen[(x, y)]} and {net} meet at ({x}, {y})")

    columns, rows = {}, {}
    for (x, y), net in seen.items():
        columns.setdefault(x, []).append((y, net))
        rows.setdefault(y, []).append((x, net))

    split = []
    for x1, y1, x2, y2, net in sheet.wires:
        if x1 == x2:
            inside = [((x1, y), other) for y, other in columns.get(x1, []) if min(y1, y2) < y < max(y1, y2)]
        elif y1 == y2:
            inside = [((x, y1), other) for x, other in rows.get(y1, []) if min(x1, x2) < x < max(x1, x2)]
        else:
            raise LayoutError(f"{cell['name']}: wire of {net} is not straight")
        for point, other in inside:
            if other != net:
                raise LayoutError(f"{cell['name']}: a wire of {net} runs over {other} at {point}")
        stops = sorted([(x1, y1), (x2, y2)] + [point for point, _ in inside])
        split += [(*a, *b, net) for a, b in zip(stops, stops[1:])]
    return split


def source_note(cell):
    path = cell["path"].resolve()
    source = path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.name
    return f"Generated by xschem/generate.py from {source}. Edit the table, not this file."


def schematic(cell):
    sheet = layout(cell)
    lines = [FILE_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{quote(source_note(cell))}}} 0 -260 0 0 0.4 0.4 {{}}",
             f"T {{{cell['name']}}} 0 -210 0 0 0.6 0.6 {{}}"]

    # ports
    for index, (net, direction) in enumerate(cell["pins"], start=1):
        lines.append(f"C {{{DIRECTIONS[direction]}.sym}} 0 {(index - 1) * PIN_PITCH} 0 0 "
                     f"{{name=p{index} lab={net} sim_pinnumber={index}}}")

    # devices in table order, which is the order of the netlist
    where = {device["name"]: (symbol, x, y) for device, symbol, x, y in sheet.instances}
    for device in cell["devices"]:
        symbol, x, y = where[device["name"]]
        kind = device["kind"]
        attributes = [f"name={device['name']}", f"model={device['model']}"]
        attributes += [f"{attribute}={number(device[size])}" for size, attribute in kind["sizes"].items()]
        if symbol != device["model"]:
            attributes.append(f"body={device['b']}")
        attributes.append("spiceprefix=X")
        lines.append(f"C {{sky130_fd_pr/{symbol}.sym}} {number(x)} {number(y)} 0 0 {{{' '.join(attributes)}}}")

    for index, (x, y, net, flip) in enumerate(sheet.labels, start=1):
        lines.append(f"C {{lab_pin.sym}} {number(x)} {number(y)} 0 {flip} "
                     f"{{name=l{index} sig_type=std_logic lab={net}}}")
    for index, (net, (x, y)) in enumerate(sorted(sheet.names.items()), start=1):
        lines.append(f"C {{lab_wire.sym}} {number(x)} {number(y)} 0 0 "
                     f"{{name=w{index} sig_type=std_logic lab={net}}}")
    for text, x, y, size, layer in sheet.texts:
        lines.append(f"T {{{quote(text)}}} {number(x)} {number(y)} 0 0 {size} {size} {{layer={layer}}}")
    lines += [f"N {number(x1)} {number(y1)} {number(x2)} {number(y2)} {{lab={net}}}"
              for x1, y1, x2, y2, net in sheet.wires]
    return "\n".join(lines) + "\n"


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
