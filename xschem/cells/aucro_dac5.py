from _devices import dac_pins, nmos, pmos

NAME = "aucro_dac5"

BITS = 5
PINS = dac_pins("c", BITS)

# A unit is the bias mirror device made 10% wider (5.5 uA), which lifts code
# 31 clear of 350 MHz at the slow corner with the buffer load on every node.
UNIT = dict(W=4.4, L=1.0)
CASCODE = dict(W=8.0, L=0.35)
BASE_UNITS = 12

DEVICES = [
    # The output switch sits below the cascodes, where its drop costs headroom
    # but no accuracy. A switch in the sources would take Vgs from the units.
    pmos("MPON", "iout", "onb", "output", 40.0, 0.15, why="output switch, under 60 mV at 235 uA at ss"),
    nmos("MNON", "iout", "on", "output", 8.0, 0.15, why="output switch, NMOS half for the fast corner"),

    pmos("MPB", "base", "vbp", "vdd", **UNIT, mult=BASE_UNITS,
         why="base, 66 uA keeps code 0 below 237 MHz at the fast corner"),
    pmos("MPBC", "output", "vbpc", "base", **CASCODE, mult=BASE_UNITS,
         why="base cascode, 8/0.35 for a low Vsg that leaves the units 50 mV at ss"),
]

for k in range(BITS):
    units = 2 ** k
    DEVICES += [
        pmos(f"MPU{k}", f"unit{k}", "vbp", "vdd", **UNIT, mult=units,
             why=f"bit {k}, {units} unit{'s' if units > 1 else ''} of 5.5 uA"),
        pmos(f"MPC{k}", "output", f"gate{k}", f"unit{k}", **CASCODE, mult=units,
             why=f"bit {k} cascode, as the base cascode, switched at its gate"),

        # the cascode gate goes to vbpc when the bit is set and to vdd when not,
        # so no switch sits in the output path
        nmos(f"MNG{k}", f"gate{k}", f"c{k}", "vbpc", 0.42, 0.15,
             why="gate switch, minimum, the bits are static"),
        pmos(f"MPG{k}", f"gate{k}", f"c{k}", "vdd", 0.42, 0.15,
             why="gate pull-up, minimum, the bits are static"),
    ]

# schematic placement
GROUPS = [
    dict(title="Base", columns=[["MPB", "MPBC"]]),
    dict(title="Output switch", columns=[["MPON"], ["MNON"]]),
]
GROUPS += [dict(title=f"Bit {k}", row=1, columns=[[f"MPU{k}", f"MPC{k}"], [f"MPG{k}", f"MNG{k}"]])
           for k in range(BITS)]
