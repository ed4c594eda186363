NAME = "schematic_groups"
PINS = [("vdd", "inout"), ("vss", "inout"), ("a", "in"), ("y", "out")]
DEVICES = [
    dict(name="M1", model="pfet_01v8", d="mid", g="a", s="vdd", b="vdd", W=2.0, L=0.15, nf=1, mult=1,
         why="first pull-up"),
    dict(name="M2", model="nfet_01v8", d="mid", g="a", s="vss", b="vss", W=1.0, L=0.15, nf=1, mult=1,
         why="first pull-down"),
    dict(name="M3", model="pfet_01v8", d="y", g="mid", s="vdd", b="vdd", W=4.0, L=0.15, nf=2, mult=1,
         why="second pull-up"),
    dict(name="M4", model="nfet_01v8", d="y", g="mid", s="foot", b="vss", W=2.0, L=0.15, nf=1, mult=1,
         why="second pull-down"),
    dict(name="M5", model="nfet_01v8", d="foot", g="a", s="vss", b="vss", W=2.0, L=0.15, nf=1, mult=1,
         why="second foot switch"),
]
GROUPS = [
    dict(title="First inverter", columns=[["M1", "M2"]]),
    dict(title="Second inverter", why=False, columns=[["M3", "M4", "M5"]]),
]
