NAME = "schematic_duplicate"
PINS = [("vdd", "inout"), ("vss", "inout"), ("a", "in"), ("y", "out")]
DEVICES = [
    dict(name="M1", model="pfet_01v8", d="y", g="a", s="vdd", b="vdd", W=2.0, L=0.15, nf=1, mult=1,
         why="pull-up"),
    dict(name="m1", model="nfet_01v8", d="y", g="a", s="vss", b="vss", W=1.0, L=0.15, nf=1, mult=1,
         why="same name as the pull-up in SPICE"),
]
