"""Edits of a cell netlist for the threshold-step sensitivity runs."""

import re

from .errors import MeasurementError

SIZE = re.compile(r"\b(l|w|mult)=([0-9.eE+-]+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.MULTILINE | re.DOTALL | re.IGNORECASE)


def subckt_text(netlist, name):
    """Text of subcircuit name, from its .subckt line to its .ends line."""
    for match in SUBCKT.finditer(netlist):
        if match.group(1).lower() == name.lower():
            return match.group(0)
    raise MeasurementError(f"the netlist holds no subcircuit {name}")


def mos_devices(netlist, subckt):
    """Names of the kit MOS devices of subckt, in netlist order, as written."""
    return [row[0] for row in mos_table(netlist, subckt)]


def mos_size(netlist, subckt, device):
    """(model, W, L, mult) of one MOS device of subckt, sizes in um."""
    body = re.sub(r"\n\s*\+", " ", subckt_text(netlist, subckt))
    for line in body.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == device.lower():
            found = {key.lower(): value for key, value in SIZE.findall(line)}
            if len(tokens) < 6 or "w" not in found or "l" not in found:
                raise MeasurementError(f"{device} of {subckt} has no model, W and L on its line")
            try:
                return tokens[5], float(found["w"]), float(found["l"]), int(float(found.get("mult", 1)))
            except ValueError:
                raise MeasurementError(f"{device} of {subckt} has an unreadable size") from None
    raise MeasurementError(f"subckt {subckt} has no device {device}")


def copy_subckt(netlist, subckt, new_name):
    """The netlist with a copy of subckt appended under new_name."""
    body = subckt_text(netlist, subckt)
    header, _, rest = body.partition("\n")
    fields = header.split()
    copied = " ".join([fields[0], new_name] + fields[2:]) + "\n" + rest
    return netlist.rstrip("\n") + "\n\n" + copied


def step_threshold(netlist, subckt, device, step_v):
    """The netlist with the threshold of one MOS device of subckt raised by step_v.

    The gate of the device is moved behind a DC source, so a positive step
    lowers an nfet's gate and raises a pfet's, which is a threshold error
    without a change of capacitance. The device keeps its name.
    """
    body = subckt_text(netlist, subckt)
    lines = body.split("\n")
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise MeasurementError(f"subckt {subckt} holds {len(found)} devices named {device}, one expected")
    index = found[0]
    tokens = lines[index].split()
    model = tokens[5] if len(tokens) > 5 else ""
    if not re.search(r"[np]fet", model, re.IGNORECASE):
        raise MeasurementError(f"{device} of {subckt} is not a MOS device on one line with its model")
    gate = tokens[2]
    inner = f"{device}_stepped_gate"
    tokens[2] = inner
    sign = -1.0 if re.search(r"nfet", model, re.IGNORECASE) else 1.0
    source = f"V{device}_step {inner} {gate} {sign * step_v:.6g}"
    lines[index] = " ".join(tokens)
    lines.insert(index, source)
    return netlist.replace(body, "\n".join(lines), 1)


def use_subckt(top_level, instance, new_name):
    """The top-level text with one instance line calling new_name in place of its subckt."""
    lines = top_level.split("\n")
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise MeasurementError(f"the top level holds {len(found)} instances named {instance}, one expected")
    tokens = lines[found[0]].split()
    if found[0] + 1 < len(lines) and lines[found[0] + 1].lstrip().startswith("+"):
        raise MeasurementError(f"{instance} continues on the next line")
    tokens[-1] = new_name
    lines[found[0]] = " ".join(tokens)
    return "\n".join(lines)


def mos_table(netlist, subckt):
    """(name, drain, gate, source, model) of every kit MOS device of subckt, nets in lower case."""
    body = re.sub(r"\n\s*\+", " ", subckt_text(netlist, subckt))
    table = [(tokens[0], tokens[1].lower(), tokens[2].lower(), tokens[3].lower(), tokens[5])
             for tokens in map(str.split, body.splitlines()[1:])
             if len(tokens) > 5 and tokens[0][0] in "xXmM" and re.search(r"[np]fet", tokens[5], re.IGNORECASE)]
    if not table:
        raise MeasurementError(f"no MOS device found in subckt {subckt}")
    return table


def channel_chains(netlist, subckt, node, rails=("vdd", "vss")):
    """Stacks of MOS channels that drive node, one list of devices for each.

    Each chain starts at a device whose drain or source is node and takes in
    every device reached through inner nets, stopping at node and the rails.
    Returns a list of chains, each a list of (name, drain, gate, source,
    model) in the order found.
    """
    table = mos_table(netlist, subckt)
    node = node.lower()
    stops = {node} | {rail.lower() for rail in rails}
    chains, used = [], set()
    for device in table:
        if device[0] in used or node not in (device[1], device[3]):
            continue
        chain, frontier = [device], [net for net in (device[1], device[3]) if net not in stops]
        used.add(device[0])
        while frontier:
            net = frontier.pop()
            for other in table:
                if other[0] not in used and net in (other[1], other[3]):
                    used.add(other[0])
                    chain.append(other)
                    frontier += [n for n in (other[1], other[3]) if n not in stops and n != net]
        chains.append(chain)
    if not chains:
        raise MeasurementError(f"no channel of subckt {subckt} reaches {node}")
    return chains
