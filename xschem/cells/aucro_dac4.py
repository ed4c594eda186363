from _devices import dac_pins, inverter, nmos, pmos

NAME = "aucro_dac4"

BITS = 4
PINS = dac_pins("f", BITS)

# A fine unit is 6.9/2, 0.86 of a bias mirror device by W/L (about 4 uA).
# The fine current feeds the latch NMOS, where more current lowers the
# frequency, so units are steered to iout while their bit is 0. The mirror
# load stays the same at every code.
UNIT = dict(W=6.9, L=2.0)
CASCODE = dict(W=13.8, L=0.35)
BASE = dict(W=4.0, L=1.0)
BASE_CASCODE = dict(W=8.0, L=0.35)
BASE_UNITS = 1

DEVICES = [
    # output and dump switches below the cascodes, off in power-down
    nmos("MNON", "iout", "on", "output", 4.0, 0.15, why="output switch, up to 70 uA"),
    pmos("MPON", "iout", "onb", "output", 16.0, 0.15, why="output switch, the PMOS carries 70 uA at ss"),
    nmos("MNDUMP", "dump", "on", "vss", 2.0, 0.15, why="dump switch, up to 63 uA to vss"),

    pmos("MPB", "base", "vbp", "vdd", **BASE, mult=BASE_UNITS,
         why="base, small so that the latch current follows coarse"),
    pmos("MPBC", "output", "vbpc", "base", **BASE_CASCODE, mult=BASE_UNITS,
         why="base cascode, as in the coarse DAC"),
]

for k in range(BITS):
    units = 2 ** k
    DEVICES += [
        pmos(f"MPU{k}", f"unit{k}", "vbp", "vdd", **UNIT, mult=units,
             why=f"bit {k}, {units} fine unit{'s' if units > 1 else ''}"),
        pmos(f"MPO{k}", "output", f"out{k}", f"unit{k}", **CASCODE, mult=units,
             why=f"bit {k} cascode to iout, at the coarse cascode's current density"),
        pmos(f"MPD{k}", "dump", f"dump{k}", f"unit{k}", **CASCODE, mult=units,
             why=f"bit {k} cascode to vss, equal to the one to iout"),

        # steering by the cascode gates, one at vbpc and the other at vdd
        nmos(f"MNO{k}", f"out{k}", f"bar{k}", "vbpc", 0.42, 0.15, why="gate switch, minimum, the bits are static"),
        pmos(f"MPO{k}G", f"out{k}", f"bar{k}", "vdd", 0.42, 0.15, why="gate pull-up, minimum, the bits are static"),
        nmos(f"MND{k}", f"dump{k}", f"f{k}", "vbpc", 0.42, 0.15, why="gate switch, minimum, the bits are static"),
        pmos(f"MPD{k}G", f"dump{k}", f"f{k}", "vdd", 0.42, 0.15, why="gate pull-up, minimum, the bits are static"),
    ]
    DEVICES += inverter(f"INV{k}", f"f{k}", f"bar{k}", 0.42, 0.84, "bit inverter, minimum, the bits are static")

# schematic placement
GROUPS = [
    dict(title="Base", columns=[["MPB", "MPBC"]]),
    dict(title="Output and dump switches", columns=[["MPON"], ["MNON"], ["MNDUMP"]]),
]
GROUPS += [dict(title=f"Bit {k}", row=1,
                columns=[[f"MPU{k}", f"MPO{k}"], [None, f"MPD{k}"], [f"MPO{k}G", f"MNO{k}"],
                         [f"MPD{k}G", f"MND{k}"], [f"MPINV{k}", f"MNINV{k}"]])
           for k in range(BITS)]
