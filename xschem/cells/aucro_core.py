from _devices import mim, mos, resistor

NAME = "aucro_core"

PINS = [("vdd", "inout"), ("vss", "inout"), ("icoarse", "in"), ("ifine", "in"), ("run", "in"), ("runb", "in")] + [
    (f"n{i}", "inout") for i in range(8)
]

# Every stage has its switches at the rail and its starving device at the
# node. A switch then sees the full supply as Vgs, and while it is off the
# node between it and the starving device only drifts to the starving
# device's cutoff, so no stored charge reaches the node at a crossing.
LOOP_N = dict(W=14.0, L=0.5, nf=2)
LOOP_P = dict(W=64.0, L=0.15, nf=8)
SWITCH_N = dict(W=12.0, L=0.15)
SWITCH_P = dict(W=28.0, L=0.15)
RUN_N = dict(W=60.0, L=0.15)
RUN_P = dict(W=120.0, L=0.15)

TRACK_N = dict(W=2.8, L=0.5, nf=1)
TRACK_P = dict(W=15.4, L=0.15, nf=2)
FINE_N = dict(W=8.0, L=1.0, nf=1)
LATCH_N = dict(W=1.5, L=0.3)
LATCH_P = dict(W=2.25, L=0.15)

# By the mirror ratios each loop NMOS may carry 4.1 times the DAC current
# and each loop PMOS 10 times, less the switch drops. At a crossing the two
# edges then carry 0.8 to 1.6 times each other's current over the corners.
COARSE_DIODE = dict(W=13.0, L=3.0, nf=2, mult=1)
COARSE_MIRROR = dict(W=7.4, L=0.5, nf=2, mult=1)
PMOS_DIODE = dict(W=14.0, L=0.15, nf=2, mult=1)
FINE_DIODE = dict(W=1.0, L=1.0, nf=1, mult=8)

# PMOS gate-line low-pass, 20 segments of about 100 kOhm and 1.9 pF
FILTER_SEGMENTS = 20
SEGMENT_L = 110.0
FILTER_CAP = dict(W=30.0, L=30.0, mult=1)

# nodes that park high, a snapshot of the running mode
PARK_HIGH = (1, 3, 4, 6)


def device(name, model, d, g, s, b, size, why):
    size = dict(size)
    nf = size.pop("nf", 1)
    return {**mos(name, model, d, g, s, b, **size, why=why), "nf": nf}


def nfet(name, d, g, s, size, why):
    return device(name, "nfet_01v8", d, g, s, "vss", size, why)


def pfet(name, d, g, s, size, why):
    return device(name, "pfet_01v8", d, g, s, "vdd", size, why)


DEVICES = [
    # coarse references
    nfet("MNDC", "icoarse", "icoarse", "vss", COARSE_DIODE,
         "coarse diode, 39 um2 for low flicker on the unfiltered NMOS line, Vgs of the former 7.3/1.5 within 20 mV"),
    nfet("MNMC", "vpd", "icoarse", "vss", COARSE_MIRROR,
         "coarse mirror into the PMOS diode, 2.2 times the DAC current, 49 mV over Vdsat at ss, code 31"),
    pfet("MPDC", "vpd", "vpd", "vdd", PMOS_DIODE,
         "PMOS diode, 0.22 of a loop PMOS at the same length"),

    # fine reference
    nfet("MNDF", "ifine", "ifine", "vss", FINE_DIODE,
         "fine diode, each latch fine device mirrors all of it"),
]

# The PMOS line is low-passed right at the starving gates. Its bypass is
# closed while run is low and for 35 to 99 ns after run rises, so the
# line finishes charging and takes the kick of the starting ring before the
# filter is left on its own. The NMOS line is not filtered: a PMOS bypass in
# its own well could charge it, but none released it without moving the line
# by millivolts, and each millivolt moves the ring by about 0.35%.
BYPASS_N = dict(W=4.0, L=0.15)
BYPASS_P = dict(W=16.0, L=0.15)
HOLD_CAP = dict(W=6.0, L=6.0, mult=1)

DEVICES += [
    # bypass hold-off after run rises
    pfet("MPH", "hold", "runb", "vdd", dict(W=0.42, L=8.0), "hold-off charge, long for about 1 uA"),
    nfet("MNH", "hold", "runb", "vss", dict(W=1.0, L=0.15), "hold-off reset while parked"),
    mim("CH", "hold", "vss", **HOLD_CAP, why="hold-off capacitor, 75 fF holds the bypass 35 to 99 ns after run"),
    pfet("MPHB", "bypass", "hold", "vdd", dict(W=1.0, L=0.15), "hold-off inverter"),
    nfet("MNHB", "bypass", "hold", "vss", dict(W=0.5, L=0.15), "hold-off inverter"),
    pfet("MPHC", "bypassb", "bypass", "vdd", dict(W=1.0, L=0.15), "bypass gate driver"),
    nfet("MNHC", "bypassb", "bypass", "vss", dict(W=0.5, L=0.15), "bypass gate driver"),
]

DEVICES += [resistor(f"RVPC{k}", "vpd" if k == 0 else f"vpc{k}",
                     "vpc" if k == FILTER_SEGMENTS - 1 else f"vpc{k + 1}", SEGMENT_L,
                     why="filter segment, about 100 kOhm")
            for k in range(FILTER_SEGMENTS)]
DEVICES += [
    mim("CVPC", "vpc", "vss", **FILTER_CAP,
        why="filter capacitor, to vss so that a supply ramp leaves the line low and the stages strong"),
    nfet("MNBYVPC", "vpd", "bypass", "vpc", BYPASS_N, "filter bypass, for the line at ss"),
    pfet("MPBYVPC", "vpd", "bypassb", "vpc", BYPASS_P, "filter bypass, for the line at ff"),

    # half-size dummies with their drain and source on the line take back
    # the charge that the bypass leaves on it at release
    nfet("MNDYVPC", "vpc", "bypassb", "vpc", dict(BYPASS_N, W=BYPASS_N["W"] / 2), "bypass charge dummy, half the bypass NMOS"),
    pfet("MPDYVPC", "vpc", "bypass", "vpc", dict(BYPASS_P, W=BYPASS_P["W"] / 2), "bypass charge dummy, half the bypass PMOS"),
]

for i in range(8):
    node_in, node_out = f"n{i}", f"n{(i + 1) % 8}"

    # loop stage i drives n[i+1]
    DEVICES += [
        pfet(f"MPW{i}", f"head{i}", "runb", "vdd", RUN_P,
             "run switch, wide so that its drop leaves the starving device its Vgs"),
        pfet(f"MPI{i}", f"loopp{i}", node_in, f"head{i}", SWITCH_P,
             "loop switch, wide for a small drop under the starving source"),
        pfet(f"MPS{i}", node_out, "vpc", f"loopp{i}", LOOP_P,
             "loop starving, 9.6 um2 for matching, short for headroom at ss"),
        nfet(f"MNS{i}", node_out, "icoarse", f"loopn{i}", LOOP_N,
             "loop starving, 7 um2 for matching"),
        nfet(f"MNI{i}", f"loopn{i}", node_in, f"foot{i}", SWITCH_N,
             "loop switch, sets the trip, 1.8 um2 for matching"),
        nfet(f"MNW{i}", f"foot{i}", "run", "vss", RUN_N,
             "run switch, wide so that its drop leaves the starving device its Vgs"),
    ]

    # latch inverter drives n[i] from n[i+4]
    node_in, node_out = f"n{(i + 4) % 8}", f"n{i}"
    DEVICES += [
        pfet(f"MPL{i}", f"latchp{i}", node_in, "vdd", LATCH_P,
             "latch switch, small for node load, its mismatch costs little"),
        pfet(f"MPLC{i}", node_out, "vpc", f"latchp{i}", TRACK_P,
             "latch starving, 0.24 of the loop PMOS, so alpha tracks coarse"),
        nfet(f"MNLC{i}", node_out, "icoarse", f"latchn{i}", TRACK_N,
             "latch starving, 0.2 of the loop NMOS, so alpha tracks coarse"),
        nfet(f"MNLF{i}", node_out, "ifine", f"latchn{i}", FINE_N,
             "latch starving, fine share, as wide as MNDF for steps of about 0.13%"),
        nfet(f"MNL{i}", f"latchn{i}", node_in, "vss", LATCH_N,
             "latch switch, small for node load, its mismatch costs little"),
    ]

    # park devices, the same pair on every node for equal load
    high = i in PARK_HIGH
    DEVICES += [
        pfet(f"MPP{i}", f"n{i}", "run" if high else "vdd", "vdd", dict(W=0.42, L=0.15),
             "park pull-up, minimum, stages are off while parked"),
        nfet(f"MNP{i}", f"n{i}", "vss" if high else "runb", "vss", dict(W=0.42, L=0.15),
             "park pull-down, minimum, stages are off while parked"),
    ]

# schematic placement
GROUPS = [
    dict(title="Coarse and fine references", columns=[["MPDC", "MNMC"], ["MNDC"], ["MNDF"]]),
    dict(title="Bypass hold-off", columns=[["MPH", "MNH"], ["CH"], ["MPHB", "MNHB"], ["MPHC", "MNHC"]]),
    dict(title="PMOS gate-line filter and bypass", why=5,
         columns=[["MNBYVPC", "MNDYVPC"], ["MPBYVPC"], ["MPDYVPC"], ["CVPC"]]
         + [[f"RVPC{k}" for k in range(start, start + 5)] for start in range(0, FILTER_SEGMENTS, 5)]),
]
GROUPS += [dict(title=f"Loop stage {i}, n{i} to n{(i + 1) % 8}", row=1, why=i == 0,
                columns=[[f"MPW{i}", f"MPI{i}", f"MPS{i}", f"MNS{i}", f"MNI{i}", f"MNW{i}"]])
           for i in range(8)]
GROUPS += [dict(title=f"Latch pair n{i} and n{i + 4}", row=2, why=i == 0,
                columns=[column for j in (i, i + 4) for column in (
                    [f"MPL{j}", f"MPLC{j}", f"MNLC{j}", f"MNL{j}"], [None, None, f"MNLF{j}"])])
           for i in range(4)]
GROUPS += [dict(title="Park devices", row=1, why=1,
                columns=[[f"MPP{i}", f"MNP{i}"] for i in range(8)])]
