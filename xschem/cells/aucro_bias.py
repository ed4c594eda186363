from _devices import inverter, mim, nmos, pmos, resistor

NAME = "aucro_bias"

PINS = [("vdd", "inout"), ("vss", "inout"), ("iref", "in"), ("en", "in"), ("vbp", "out"),
        ("vbpc", "out"), ("on", "out"), ("onb", "out"), ("run", "out"), ("runb", "out")]

# The DAC units are scaled copies of the mirror branch devices, which carry
# 5 uA each.
UNIT = dict(W=4.0, L=1.0)
CASCODE = dict(W=8.0, L=0.35)
REFERENCE = dict(W=8.0, L=2.0)

# About 400 kOhm and 6 pF with the DAC gates put the corner near 70 kHz,
# a decade below the 1 MHz offset of the noise row.
FILTER_SEGMENTS = 4
SEGMENT_L = 110.0

DEVICES = [
    # reference and its copies
    nmos("MNR", "iref", "iref", "vss", **REFERENCE,
         why="iref diode, long for low gm/I and matching"),
    nmos("MNA", "vbpraw", "iref", "vss", **REFERENCE, mult=8,
         why="80 uA into the PMOS mirror branch, whose gm brings the DAC gate line back from the enable kick to within 0.2 mV before the hold ends"),
    nmos("MNK", "vbpc", "iref", "vss", **REFERENCE, mult=2,
         why="20 uA into the cascode gate diode, which the enable kick pulls down by 0.3 V"),

    # PMOS mirror branch, a copy of sixteen DAC units with their cascodes
    pmos("MPA", "mirror", "vbpraw", "vdd", **UNIT, mult=16,
         why="sixteen DAC units, the current density of the DACs"),
    pmos("MPAC", "vbpraw", "vbpc", "mirror", **CASCODE, mult=16,
         why="sixteen DAC cascodes, so the branch sees the DAC drain voltage"),
    pmos("MPK", "vbpc", "vbpc", "vdd", W=2.4, L=1.0, mult=2,
         why="cascode gate diode, leaves the units 50 mV over Vdsat at ss and -40 C"),

    # gate line filter
    # The gate caps go to vss, so that a supply ramp leaves the gates low and
    # the diodes start hard. Tied to vdd they follow the ramp and only the
    # sinks can pull them back.
    mim("CF", "vbp", "vss", W=30.0, L=30.0, why="filter capacitor, 1.9 pF"),
    mim("CK", "vbpc", "vss", W=15.0, L=15.0, why="cascode gate decoupling, 0.5 pF"),

    # The filter stays bypassed until the second timer runs out, 35 to 53 ns
    # after run rises. Enable pulls the DAC gate line 26 mV low as the DAC
    # outputs switch on, and through the filter alone it would take
    # microseconds to come back, so the diode restores it first. The timer
    # threshold follows the supply, so the hold is shortest at 1.62 V; with
    # 290 fF and a 40 uA branch it ended at 35 ns there, 2 mV short of the
    # settled line, and the ring ran 1.5% fast for microseconds.
    nmos("MNBY", "vbpraw", "holding", "vbp", 6.0, 0.15,
         why="filter bypass, wide so that 6 pF on vbp follows the diode within a few ns"),
    pmos("MPBY", "vbpraw", "holdingb", "vbp", 12.0, 0.15,
         why="filter bypass, wide so that 6 pF on vbp follows the diode within a few ns"),

    # half-size dummies with drain and source on vbp take back the channel
    # charge that the bypass leaves on the line when it opens
    nmos("MNBYD", "vbp", "holdingb", "vbp", 3.0, 0.15, why="bypass charge dummy, half of MNBY"),
    pmos("MPBYD", "vbp", "holding", "vbp", 6.0, 0.15, why="bypass charge dummy, half of MPBY"),

    # start-up timer, charged from the reference so that run stays low without iref
    pmos("MPT", "charge", "vbpraw", "vdd", **UNIT, why="timer current, 5 uA"),
    pmos("MPTS", "timer", "onb", "charge", 1.0, 0.15, why="timer switch"),
    nmos("MNTR", "timer", "onb", "vss", 1.0, 0.15, why="timer reset while en is low"),
    mim("CT", "timer", "vss", W=7.0, L=7.0,
        why="timer capacitor, 100 fF reaches the threshold in about 18 ns at 5 uA"),

    # filter hold timer, the same current into three times the capacitance
    pmos("MPT2", "charge2", "vbpraw", "vdd", **UNIT, why="hold timer current, 5 uA"),
    pmos("MPTS2", "timer2", "onb", "charge2", 1.0, 0.15, why="hold timer switch"),
    nmos("MNTR2", "timer2", "onb", "vss", 1.0, 0.15, why="hold timer reset while en is low"),
    mim("CT2", "timer2", "vss", W=14.0, L=14.0,
        why="hold timer capacitor, 395 fF holds the bypass 50 to 74 ns after en (61 ns at tt), its threshold following the supply"),
]

DEVICES += [resistor(f"RF{k}", "vbpraw" if k == 0 else f"filter{k}",
                     "vbp" if k == FILTER_SEGMENTS - 1 else f"filter{k + 1}", SEGMENT_L,
                     why="filter segment, about 100 kOhm")
            for k in range(FILTER_SEGMENTS)]

# enable and run drivers
DEVICES += (
    inverter("E", "en", "onb", 1.0, 2.0, "DAC switches and timer")
    + inverter("ON", "onb", "on", 1.0, 2.0, "DAC switches")
    + inverter("TH", "timer", "waiting", 0.42, 0.42, "timer threshold, long to limit crowbar current", length=0.5)
    + inverter("RN", "waiting", "run", 2.0, 4.0, "run line, eight 60 um run switches, four park pull-ups and 24 fF of wire, about 0.7 pF")
    + inverter("RB", "run", "runb", 2.0, 4.0, "runb line, eight 120 um run switches, four park pull-downs and 24 fF of wire, about 1.3 pF")
    + inverter("TH2", "timer2", "holding", 0.42, 0.42, "hold threshold, long to limit crowbar current", length=0.5)
    + inverter("HB", "holding", "holdingb", 1.0, 2.0, "bypass PMOS gate")
)

# schematic placement
GROUPS = [
    dict(title="Reference and PMOS mirror branch",
         columns=[["MNR"], ["MPA", "MPAC", "MNA"], ["MPK", "MNK"], ["CK"]]),
    dict(title="Gate line filter and held bypass",
         columns=[["RF0", "RF1", "RF2", "RF3", "CF"], ["MNBY", "MNBYD"], ["MPBY"], ["MPBYD"]]),
    dict(title="Enable", row=1, columns=[["MPE", "MNE"], ["MPON", "MNON"]]),
    dict(title="Start-up timer", row=1,
         columns=[["MPT", "MPTS", "MNTR"], ["CT"], ["MPTH", "MNTH"], ["MPRN", "MNRN"], ["MPRB", "MNRB"]]),
    dict(title="Filter hold timer", row=1,
         columns=[["MPT2", "MPTS2", "MNTR2"], ["CT2"], ["MPTH2", "MNTH2"], ["MPHB", "MNHB"]]),
]
