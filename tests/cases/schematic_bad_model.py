NAME = "schematic_bad_model"
PINS = [("vdd", "inout"), ("vss", "inout"), ("a", "in"), ("y", "out")]
DEVICES = [
    dict(name="M1", model="pfet_01v8_lvt", d="y", g="a", s="vdd", b="vdd", W=2.0, L=0.35, nf=1, mult=1,
         why="model outside the supported list"),
    dict(name="M2", model="nfet_01v8", d="y", g="a", s="vss", b="vss", W=1.0, L=0.15, nf=1, mult=1,
         why="pull-down"),
]
