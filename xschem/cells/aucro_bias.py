from _devices import inverter, mim, nmos, pmos

NAME = "aucro_bias"

PINS = [("vdd", "inout"), ("vss", "inout"), ("iref", "in"), ("en", "in"), ("vbp", "out"),
        ("vbpc", "out"), ("on", "out"), ("onb", "out"), ("run", "out"), ("runb", "out")]

# The DAC units are scaled copies of the mirror branch devices, which carry
# 5 uA each.
UNIT = dict(W=4.0, L=1.0)
CASCODE = dict(W=8.0, L=0.35)
REFERENCE = dict(W=8.0, L=2.0)

DEVICES = [
    # reference and its copies
    nmos("MNR", "iref", "iref", "vss", **REFERENCE,
         why="iref diode, long for low gm/I and matching"),
    nmos("MNA", "vbp", "iref", "vss", **REFERENCE, mult=4,
         why="40 uA into the PMOS mirror branch, whose gm pulls the DAC gate line back within 10 ns of the enable kick"),
    nmos("MNK", "vbpc", "iref", "vss", **REFERENCE, mult=2,
         why="20 uA into the cascode gate diode, which the enable kick pulls down by 0.3 V"),

    # PMOS mirror branch, a copy of eight DAC units with their cascode
    pmos("MPA", "mirror", "vbp", "vdd", **UNIT, mult=8,
         why="eight DAC units"),
    pmos("MPAC", "vbp", "vbpc", "mirror", **CASCODE, mult=8,
         why="eight DAC cascodes, so the branch sees the DAC drain voltage"),
    pmos("MPK", "vbpc", "vbpc", "vdd", W=2.4, L=1.0, mult=2,
         why="cascode gate diode, leaves the units 50 mV over Vdsat at ss and -40 C"),

    # The gate caps go to vss, so that a supply ramp leaves the gates low and
    # the diodes start hard. The DAC unit gates alone couple vbp to vdd, and
    # a ramp then carries it up with the supply, which only the sink can pull
    # back.
    mim("CB", "vbp", "vss", W=30.0, L=30.0, why="DAC gate line to vss, 1.9 pF against the unit gates to vdd"),
    mim("CK", "vbpc", "vss", W=15.0, L=15.0, why="cascode gate decoupling, 0.5 pF"),

    # start-up timer, charged from the reference so that run stays low without iref
    pmos("MPT", "charge", "vbp", "vdd", **UNIT, why="timer current, 5 uA"),
    pmos("MPTS", "timer", "onb", "charge", 1.0, 0.15, why="timer switch"),
    nmos("MNTR", "timer", "onb", "vss", 1.0, 0.15, why="timer reset while en is low"),
    mim("CT", "timer", "vss", W=7.0, L=7.0,
        why="timer capacitor, 100 fF reaches the threshold in about 18 ns at 5 uA"),
]

# enable and run drivers
DEVICES += (
    inverter("E", "en", "onb", 1.0, 2.0, "DAC switches and timer")
    + inverter("ON", "onb", "on", 1.0, 2.0, "DAC switches")
    + inverter("TH", "timer", "waiting", 0.42, 0.42, "timer threshold, long to limit crowbar current", length=0.5)
    + inverter("RN", "waiting", "run", 2.0, 4.0, "run line, 16 switches and 24 fF of wire")
    + inverter("RB", "run", "runb", 2.0, 4.0, "runb line, 8 switches and 24 fF of wire")
)
