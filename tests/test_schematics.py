"""Cell table to xschem schematic to SPICE netlist."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GENERATOR = ROOT / "xschem" / "generate.py"
RCFILE = ROOT / "xschem" / "xschemrc"
CELLS = ROOT / "xschem" / "cells"
SVG_TOOL = ROOT / "tools" / "schematic_svg.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_SYMBOLS = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "xschem"
MODEL_LIBRARY = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

GOOD_CASES = ["schematic_inverter", "schematic_ladder", "schematic_groups"]

# Terminal order on the instance line. The kit resistor symbol lists its M
# pin before P, so the resistor lines start with the m net.
TERMINALS = {
    "nfet_01v8": ("d", "g", "s", "b"),
    "pfet_01v8": ("d", "g", "s", "b"),
    "res_high_po_0p35": ("m", "p", "b"),
    "res_high_po_0p69": ("m", "p", "b"),
    "res_high_po_1p41": ("m", "p", "b"),
    "res_xhigh_po_0p35": ("m", "p", "b"),
    "cap_mim_m3_1": ("c0", "c1"),
}
SIZES = {"nfet_01v8": ("W", "L", "nf", "mult"), "pfet_01v8": ("W", "L", "nf", "mult"),
         "cap_mim_m3_1": ("W", "L", "mult")}
RESISTOR_SIZES = ("L", "mult")
PARAMETER = re.compile(r"(\w+)=('[^']*'|\S+)")


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    # keep tests/cases free of __pycache__
    saved, sys.dont_write_bytecode = sys.dont_write_bytecode, True
    try:
        spec.loader.exec_module(module)
    finally:
        sys.dont_write_bytecode = saved
    return module


def generate(out, *tables):
    return subprocess.run([sys.executable, str(GENERATOR), "--out", str(out), *map(str, tables)],
                          capture_output=True, text=True, env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"))


def xschem_netlist(schematic, out, name, home, extra_tcl=""):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = [xschem, "-r", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
               "--tcl", f"set undo_type memory; {extra_tcl}", "-o", str(out), "-N", name, str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=out,
                            env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT))
    netlist = out / name
    assert result.returncode == 0, result.stdout + result.stderr
    assert netlist.is_file() and netlist.stat().st_size > 0, "xschem wrote no netlist"
    return netlist.read_text()


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip():
            lines.append(raw.strip())
    return lines


def elements(text):
    found = {}
    for line in logical_lines(text):
        if line[0] in "*.":
            continue
        first = re.search(r"\s\w+=", line)
        head = line[:first.start()].split()
        found[head[0]] = dict(nodes=head[1:-1], model=head[-1],
                              parameters=dict(PARAMETER.findall(line[first.start():])))
    return found


def junction(expression, W, nf):
    return eval(expression.strip("'"), {"__builtins__": {}}, {"int": int, "W": W, "nf": nf})


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlists")
    home = tmp_path_factory.mktemp("home")
    result = generate(out, *(CASES / f"{case}.py" for case in GOOD_CASES))
    assert result.returncode == 0, result.stderr
    return {case: xschem_netlist(out / f"{case}.sch", out, f"{case}.spice", home) for case in GOOD_CASES}


@pytest.mark.parametrize("case", GOOD_CASES)
def test_subckt_ports_follow_pins(netlists, case):
    table = load(CASES / f"{case}.py")
    subckts = [line.split() for line in logical_lines(netlists[case]) if line.lower().startswith(".subckt")]
    assert subckts == [[".subckt", case] + [net for net, _ in table.PINS]]
    assert ".ends" in logical_lines(netlists[case])


@pytest.mark.parametrize("case", GOOD_CASES)
def test_netlist_has_no_deck_lines(netlists, case):
    for line in logical_lines(netlists[case]):
        assert line.split()[0].lower() not in (".end", ".include", ".inc", ".lib"), line
        assert "IS MISSING" not in line


@pytest.mark.parametrize("case", GOOD_CASES)
def test_devices_match_table(netlists, case):
    table = load(CASES / f"{case}.py")
    found = elements(netlists[case])
    assert sorted(found) == sorted(f"X{device['name']}" for device in table.DEVICES)

    for device in table.DEVICES:
        line = found[f"X{device['name']}"]
        model = device["model"]
        assert line["model"] == f"sky130_fd_pr__{model}"
        assert line["nodes"] == [device[terminal] for terminal in TERMINALS[model]]

        parameters = line["parameters"]
        for size in SIZES.get(model, RESISTOR_SIZES):
            written = "MF" if model == "cap_mim_m3_1" and size == "mult" else size
            assert float(parameters[written]) == float(device.get(size, 1)), (device["name"], size)
        assert parameters["m"] == str(device.get("mult", 1))

        if model.endswith("fet_01v8"):
            for area in ("ad", "as", "pd", "ps"):
                assert junction(parameters[area], device["W"], device["nf"]) > 0, (device["name"], area)


def test_parent_instance_uses_pin_order(tmp_path):
    case = "schematic_inverter"
    table = load(CASES / f"{case}.py")
    assert generate(tmp_path, CASES / f"{case}.py").returncode == 0

    # a parent port on every symbol pin, named after the pin plus a suffix
    pins = re.findall(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)",
                      (tmp_path / f"{case}.sym").read_text())
    assert [pin[4:] for pin in pins] == list(table.PINS)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{case}.sym}} 0 0 0 0 {{name=u1}}"]
    ports = {"in": "ipin", "out": "opin", "inout": "iopin"}
    for index, (x1, y1, x2, y2, net, direction) in enumerate(pins):
        x, y = (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2
        lines.append(f"C {{{ports[direction]}.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab={net}_top}}")
    parent = tmp_path / "parent.sch"
    parent.write_text("\n".join(lines) + "\n")

    out = tmp_path / "parent"
    out.mkdir()
    text = xschem_netlist(parent, out, "parent.spice", tmp_path / "home",
                          extra_tcl=f"append XSCHEM_LIBRARY_PATH :{tmp_path}")
    instance = [line.split() for line in logical_lines(text) if line.lower().startswith("xu1 ")]
    assert instance == [["xu1"] + [f"{net}_top" for net, _ in table.PINS] + [case]]


def test_netlist_solves_with_kit_models(netlists, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "schematic_inverter.spice").write_text(netlists["schematic_inverter"])
    deck = tmp_path / "op.spice"
    deck.write_text(f"""* schematic_inverter operating point
.lib {MODEL_LIBRARY} tt
.include {tmp_path / 'schematic_inverter.spice'}
vdd vdd 0 1.8
va a 0 1.8
xdut vdd 0 a y schematic_inverter
.control
op
print v(y) v(xdut.mid)
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output
    voltage = float(re.search(r"v\(y\) = (\S+)", output).group(1))
    assert 0 <= voltage < 0.2


def test_generated_files_are_marked_and_deterministic(tmp_path):
    tables = [CASES / f"{case}.py" for case in GOOD_CASES]
    assert generate(tmp_path / "first", *tables).returncode == 0
    assert generate(tmp_path / "second", *tables).returncode == 0
    for case in GOOD_CASES:
        for suffix in (".sch", ".sym"):
            first = (tmp_path / "first" / f"{case}{suffix}").read_bytes()
            assert first == (tmp_path / "second" / f"{case}{suffix}").read_bytes()
            assert f"Generated by xschem/generate.py from tests/cases/{case}.py".encode() in first


def test_why_is_printed_beside_each_device(tmp_path):
    table = load(CASES / "schematic_ladder.py")
    assert generate(tmp_path, CASES / "schematic_ladder.py").returncode == 0
    text = (tmp_path / "schematic_ladder.sch").read_text()
    texts = [" ".join(body.split()) for body in re.findall(r"^T \{(.*?)\} ", text, re.M | re.S)]
    for device in table.DEVICES:
        assert device["why"] in texts


@pytest.mark.parametrize("case, message", [
    ("schematic_bad_model", "unknown model 'pfet_01v8_lvt'"),
    ("schematic_missing_key", "missing field(s) nf"),
    ("schematic_duplicate", "device name 'm1' is used twice"),
])
def test_bad_tables_fail(tmp_path, case, message):
    result = generate(tmp_path, CASES / f"{case}.py")
    assert result.returncode != 0
    assert message in result.stderr
    assert not list(tmp_path.iterdir())


# Each edit turns the inverter table into a faulty one.
EDITS = [
    ('mult=3,', 'mult=3, drain="y",', "unknown field(s) drain"),
    ('d="y", g="a", s="vss"', 'd="Y", g="a", s="vss"', "net name 'Y'"),
    ('d="y", g="a", s="vss"', 'd="y[0]", g="a", s="vss"', "net name 'y[0]'"),
    ('c0="mid"', 'c0="spare"', "is dangling"),
    ('("a", "in")', '("a", "in"), ("en", "in")', "pin 'en' connects to no device"),
    ('("a", "in")', '("a", "input")', "direction 'input'"),
    ('W=1.0, L=0.15, nf=1, mult=3', 'W=1.0, L=0.15, nf=1.0, mult=3', "nf must be a positive integer"),
    ('W=1.0, L=0.15, nf=1, mult=3', 'W=1e-6, L=0.15, nf=1, mult=3', "sizes are in um"),
    ('name="R1"', 'name="M3"', "must start with R"),
    ('NAME = "schematic_inverter"', 'NAME = "other"', "must match the file name"),
]


@pytest.mark.parametrize("old, new, message", EDITS)
def test_table_errors(tmp_path, old, new, message):
    text = (CASES / "schematic_inverter.py").read_text()
    assert old in text
    table = tmp_path / "schematic_inverter.py"
    table.write_text(text.replace(old, new, 1))
    result = generate(tmp_path / "out", table)
    assert result.returncode != 0
    assert message in result.stderr


def test_make_netlists(tmp_path):
    make = shutil.which("make")
    assert make, "make is not on PATH"
    (tmp_path / "xschem" / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", tmp_path)
    for name in ("generate.py", "check_netlist.py", "xschemrc"):
        shutil.copy(ROOT / "xschem" / name, tmp_path / "xschem")
    home = tmp_path / "home"
    home.mkdir()
    environment = dict(os.environ, HOME=str(home), PYTHON=sys.executable)

    # no tables
    result = subprocess.run([make, "netlists"], cwd=tmp_path, capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "no cell tables" in result.stderr

    # one table, fresh HOME without .xschem
    shutil.copy(CASES / "schematic_ladder.py", tmp_path / "xschem" / "cells")
    result = subprocess.run([make, "netlists"], cwd=tmp_path, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    assert ".subckt schematic_ladder vdd vss bias tap1 tap2" in (
        tmp_path / "build" / "netlists" / "schematic_ladder.spice").read_text()

    # a broken table stops the build
    shutil.copy(CASES / "schematic_bad_model.py", tmp_path / "xschem" / "cells")
    result = subprocess.run([make, "netlists"], cwd=tmp_path, capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "unknown model" in result.stderr


def drawn(schematic):
    """Device pin points, wire ends and labels of a generated schematic."""
    text = schematic.read_text()
    pins = []
    for symbol, x, y, body in re.findall(r"^C \{(sky130_fd_pr/\w+\.sym)\} (\S+) (\S+) 0 0 \{(.*?)\}$", text, re.M):
        name = re.search(r"name=(\w+)", body).group(1)
        for px1, py1, px2, py2 in re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=",
                                             (KIT_SYMBOLS / symbol).read_text(), re.M):
            pins.append((name, float(x) + (float(px1) + float(px2)) / 2, float(y) + (float(py1) + float(py2)) / 2))
    ends = set()
    for x1, y1, x2, y2 in re.findall(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        ends |= {(float(x1), float(y1)), (float(x2), float(y2))}
    labels = re.findall(r"^C \{lab_pin\.sym\} .* lab=(\w+)\}$", text, re.M)
    return pins, ends, labels


def group_nets(table):
    """Nets that a table's groups share with another group."""
    owners = {}
    groups = getattr(table, "GROUPS", None) or [dict(columns=[[d["name"] for d in table.DEVICES]])]
    devices = {device["name"]: device for device in table.DEVICES}
    for index, group in enumerate(groups):
        for name in (name for column in group["columns"] for name in column if name):
            for key, net in devices[name].items():
                if key in ("d", "g", "s", "b", "p", "m", "c0", "c1"):
                    owners.setdefault(net, set()).add(index)
    return {net for net, found in owners.items() if len(found) > 1}


def test_groups_are_wired_and_labelled_between_groups(tmp_path):
    table = load(CASES / "schematic_groups.py")
    assert generate(tmp_path, CASES / "schematic_groups.py").returncode == 0
    schematic = tmp_path / "schematic_groups.sch"
    pins, ends, labels = drawn(schematic)
    assert all((x, y) in ends for _, x, y in pins)
    ports = {net for net, _ in table.PINS}
    assert set(labels) <= ports | {"mid"}
    assert labels.count("mid") == 2

    # internal nets are named on their wire, not labelled
    text = schematic.read_text()
    assert re.search(r"^C \{lab_wire\.sym\} .* lab=foot\}$", text, re.M)
    for title in ("First inverter", "Second inverter"):
        assert f"T {{{title}}}" in text
    assert "second pull-up" not in text


@pytest.mark.parametrize("old, new, message", [
    ('["M3", "M4", "M5"]', '["M3", "M4"]', "M5 are in no group"),
    ('["M3", "M4", "M5"]', '["M3", "M4", "M5", "M1"]', "M1 is placed twice"),
    ('["M3", "M4", "M5"]', '["M3", "M4", "M5", "M9"]', "unknown device 'M9'"),
    ('why=False', 'why="some"', "has why 'some'"),
])
def test_group_errors(tmp_path, old, new, message):
    text = (CASES / "schematic_groups.py").read_text()
    assert old in text
    table = tmp_path / "schematic_groups.py"
    table.write_text(text.replace(old, new, 1))
    result = generate(tmp_path / "out", table)
    assert result.returncode != 0
    assert message in result.stderr


CELL_TABLES = sorted(path for path in CELLS.glob("*.py") if not path.name.startswith("_"))


@pytest.mark.parametrize("path", CELL_TABLES, ids=lambda path: path.stem)
def test_cell_schematic_is_current_and_wired(path, tmp_path):
    assert generate(tmp_path, path).returncode == 0
    committed = ROOT / "xschem" / f"{path.stem}.sch"
    assert (tmp_path / committed.name).read_text() == committed.read_text(), "run xschem/generate.py"

    sys.path.insert(0, str(CELLS))
    try:
        table = load(path)
    finally:
        sys.path.remove(str(CELLS))
    pins, ends, labels = drawn(committed)
    loose = [name for name, x, y in pins if (x, y) not in ends]
    assert not loose, f"pins with no wire: {loose[:5]}"
    assert set(labels) <= {net for net, _ in table.PINS} | group_nets(table)


def test_svg_export(tmp_path):
    assert generate(tmp_path, CASES / "schematic_inverter.py").returncode == 0
    home = tmp_path / "home"
    home.mkdir()
    svg = tmp_path / "inverter.svg"
    result = subprocess.run([sys.executable, str(SVG_TOOL), str(tmp_path / "schematic_inverter.sch"), str(svg)],
                            capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT))
    assert result.returncode == 0, result.stdout + result.stderr
    text = svg.read_text()
    assert text.startswith("<svg ")
    assert "Generated by tools/schematic_svg.py" in text.splitlines()[1]
    assert ">schematic_inverter<" in text
