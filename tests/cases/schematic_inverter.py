NAME = "schematic_inverter"
PINS = [("vdd", "inout"), ("vss", "inout"), ("a", "in"), ("y", "out")]
DEVICES = [
    dict(name="M1", model="pfet_01v8", d="y", g="a", s="vdd", b="vdd", W=2.0, L=0.15, nf=2, mult=1,
         why="pull-up, twice the nfet width"),
    dict(name="M2", model="nfet_01v8", d="y", g="a", s="vss", b="vss", W=1.0, L=0.15, nf=1, mult=3,
         why="pull-down"),
    dict(name="R1", model="res_high_po_1p41", p="y", m="mid", b="vss", L=12.5, mult=2,
         why="load resistor"),
    dict(name="C1", model="cap_mim_m3_1", c0="mid", c1="vss", W=10.0, L=8.0, mult=1,
         why="load capacitor {about 170 fF}"),
]
