"""Merge the parallel fingers of an extracted netlist into one instance each.

Magic's extraction gives every gate finger of the drawn core its own
transistor, 678 in all, which the simulator evaluates one by one. Fingers of
one model that share gate, bulk, width, length and the same two channel nets
(in either order) are the same device split for the drawing. Each such group
becomes one instance with m = mult = N and the mean junction area and
perimeter of its fingers, so that:
- the total width, junction area and junction perimeter are those drawn;
- the kit's mismatch draw, whose sigma goes as 1/sqrt(l*w*mult), keeps the
  sigma of the group's total current, at the finger width (the group's
  fingers are in parallel, so only their sum reaches a node);
- every capacitor, resistor and net of the extraction is kept as it is.
The output is written by this script from the extraction; it is never
edited by hand.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]?)$")


class MergeError(ValueError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def is_transistor(fields):
    return (len(fields) >= 6 and fields[0][0] in "Xx"
            and re.search(r"(^|__)(special_)?[np]fet_", fields[5]) is not None)


def parse_transistor(line):
    fields = line.split()
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        key, eq, value = field.partition("=")
        if not eq or not key:
            raise MergeError(f"unparsed field {field!r} in: {line}")
        params[key.lower()] = value
    for key in ("w", "l", *JUNCTION):
        if key not in params:
            raise MergeError(f"{name} has no {key}: {line}")
    for key in ("m", "mult"):
        if key in params and number(params[key]) != 1:
            raise MergeError(f"{name} already has {key}={params[key]}: {line}")
        params.pop(key, None)
    if drain > source:
        drain, source = source, drain
        params["ad"], params["as"] = params["as"], params["ad"]
        params["pd"], params["ps"] = params["ps"], params["pd"]
    return name, drain, gate, source, bulk, model, params


def merge_subckt(body):
    """Lines of one subcircuit body with its parallel fingers merged."""
    groups = OrderedDict()
    out = []
    for line in body:
        fields = line.split()
        if fields and fields[0].startswith("+"):
            raise MergeError(f"continuation lines are not read: {line}")
        if not is_transistor(fields):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = parse_transistor(line)
        rest = tuple((k, v) for k, v in params.items() if k not in JUNCTION)
        key = (model, drain, gate, source, bulk, rest)
        if key not in groups:
            groups[key] = (name, [])
            out.append(key)
        groups[key][1].append(params)
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, drain, gate, source, bulk, rest = item
        name, fingers = groups[item]
        count = len(fingers)
        values = [f"{k}={v}" for k, v in rest]
        for key in JUNCTION:
            mean = sum(number(f[key]) for f in fingers) / count
            values.append(f"{key}={mean:.9g}")
        if count > 1:
            values += [f"mult={count}", f"m={count}"]
        lines.append(" ".join([name, drain, gate, source, bulk, model, *values]))
    return lines, sum(len(f) for _, f in groups.values()), len(groups)


def merge(text):
    lines = text.splitlines()
    result, fingers, devices = [], 0, 0
    body = None
    for line in lines:
        head = line.split()[:1]
        if head and head[0].lower() == ".subckt":
            if body is not None:
                raise MergeError("nested .subckt")
            result.append(line)
            body = []
        elif head and head[0].lower() == ".ends":
            if body is None:
                raise MergeError(".ends without .subckt")
            merged, n_fingers, n_devices = merge_subckt(body)
            result += merged
            fingers += n_fingers
            devices += n_devices
            result.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            result.append(line)
    if body is not None:
        raise MergeError(".subckt without .ends")
    if fingers == 0:
        raise MergeError("no transistor found")
    return "\n".join(result) + "\n", fingers, devices


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        text, fingers, devices = merge(Path(args.extracted).read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* written by tools/merge_fingers.py from {args.extracted}: "
              f"{fingers} transistor fingers merged into {devices} instances\n")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(header + text)
    print(f"merge_fingers: {fingers} fingers into {devices} instances, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
