"""Device table entries shared by the cell tables."""


def mos(name, model, d, g, s, b, W, L, mult=1, why=""):
    return dict(name=name, model=model, d=d, g=g, s=s, b=b, W=W, L=L, nf=1, mult=mult, why=why)


def nmos(name, d, g, s, W, L, mult=1, why="", b="vss"):
    return mos(name, "nfet_01v8", d, g, s, b, W, L, mult, why)


def pmos(name, d, g, s, W, L, mult=1, why="", b="vdd"):
    return mos(name, "pfet_01v8", d, g, s, b, W, L, mult, why)


def inverter(tag, node_in, node_out, wn, wp, why, length=0.15):
    return [
        pmos(f"MP{tag}", node_out, node_in, "vdd", wp, length, why=why),
        nmos(f"MN{tag}", node_out, node_in, "vss", wn, length, why=why),
    ]


def dac_pins(bit, bits):
    """Ports of a trim DAC: supplies, gate pair, enables, bits from the top, output."""
    return ([("vdd", "inout"), ("vss", "inout"), ("vbp", "in"), ("vbpc", "in"), ("on", "in"), ("onb", "in")]
            + [(f"{bit}{k}", "in") for k in reversed(range(bits))] + [("iout", "out")])


def resistor(name, p, m, L, model="res_high_po_0p35", why=""):
    return dict(name=name, model=model, p=p, m=m, b="vss", L=L, why=why)


def mim(name, top, bottom, W, L, mult=1, why=""):
    return dict(name=name, model="cap_mim_m3_1", c0=top, c1=bottom, W=W, L=L, mult=mult, why=why)
