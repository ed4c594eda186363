NAME = "schematic_ladder"
STEPS = 3
RESISTORS = ["res_high_po_0p35", "res_high_po_0p69", "res_xhigh_po_0p35"]

PINS = [("vdd", "inout"), ("vss", "inout"), ("bias", "in")] + [(f"tap{k}", "out") for k in range(1, STEPS)]

DEVICES = [
    dict(name="M0", model="pfet_01v8", d="top", g="bias", s="vdd", b="vdd", W=4.0, L=0.5, nf=4, mult=2,
         why="ladder current source"),
    dict(name="C0", model="cap_mim_m3_1", c0="top", c1="vss", W=5.0, L=5.0, why="top node filter"),
]

nets = ["top"] + [f"tap{k}" for k in range(1, STEPS)] + ["vss"]
for k in range(STEPS):
    DEVICES.append(dict(name=f"R{k}", model=RESISTORS[k], p=nets[k], m=nets[k + 1], b="vss",
                        L=2.0 + 1.5 * k, why=f"ladder step {k}"))
