from _devices import mos

NAME = "aucro_core"

PINS = [("vdd", "inout"), ("vss", "inout"), ("icoarse", "in"), ("ifine", "in"), ("run", "in"), ("runb", "in")] + [
    (f"n{i}", "inout") for i in range(8)
]

# Starving devices are sized for matching first (area), then for Vdsat at the
# largest code.
LOOP_N = dict(W=8.5, L=1.4)
LOOP_P = dict(W=30.0, L=1.0)
FINE_N = dict(W=1.0, L=1.0)
TRACK_N = dict(W=2.98, L=1.4)
TRACK_P = dict(W=7.65, L=1.0)

# The coarse diode is four loop devices wide, so each loop NMOS carries a
# quarter of the DAC current. The DAC span then covers the spread between the
# fast corner at code 0 and the slow corner at code 31.
COARSE_DIODE = 4

# The loop PMOS carries 2.5 times the loop NMOS current. At the fast corner
# this leaves no bias point with both starving devices saturated, where the
# ring would otherwise settle into a small-swing mode near 650 MHz.
COARSE_MIRROR = 10
PMOS_DIODE = 4

FINE_DIODE = 8

# nodes that park high, a snapshot of the running mode
PARK_HIGH = (1, 3, 4, 6)


DEVICES = [
    # coarse reference
    mos("MNDC", "nfet_01v8", "icoarse", "icoarse", "vss", "vss", **LOOP_N, mult=COARSE_DIODE,
        why="coarse diode, a quarter of the DAC current in each loop NMOS"),
    mos("MNMC", "nfet_01v8", "vpc", "icoarse", "vss", "vss", **LOOP_N, mult=COARSE_MIRROR,
        why="coarse mirror into the PMOS diode, 2.5 times the DAC current"),
    mos("MPDC", "pfet_01v8", "vpc", "vpc", "vdd", "vdd", **LOOP_P, mult=PMOS_DIODE,
        why="coarse PMOS diode, at the current density of the loop PMOS"),

    # fine reference
    mos("MNDF", "nfet_01v8", "ifine", "ifine", "vss", "vss", **FINE_N, mult=FINE_DIODE,
        why="fine diode, eight latch NMOS starving devices"),
]

for i in range(8):
    node_in, node_out = f"n{i}", f"n{(i + 1) % 8}"

    # loop stage i drives n[i+1]
    DEVICES += [
        mos(f"MPW{i}", "pfet_01v8", f"head{i}", "runb", "vdd", "vdd", W=4.0, L=0.15,
            why="run switch, a few mV at the stage current"),
        mos(f"MPS{i}", "pfet_01v8", f"loopp{i}", "vpc", f"head{i}", "vdd", **LOOP_P,
            why="loop starving, 30 um2 for matching, short for Vdsat at 2.5 times the NMOS current"),
        mos(f"MPI{i}", "pfet_01v8", node_out, node_in, f"loopp{i}", "vdd", W=2.0, L=0.15,
            why="loop inverter, twice the NMOS for equal edges"),
        mos(f"MNI{i}", "nfet_01v8", node_out, node_in, f"loopn{i}", "vss", W=1.0, L=0.15,
            why="loop inverter, small for low node load"),
        mos(f"MNS{i}", "nfet_01v8", f"loopn{i}", "icoarse", f"foot{i}", "vss", **LOOP_N,
            why="loop starving, 12 um2 for matching"),
        mos(f"MNW{i}", "nfet_01v8", f"foot{i}", "run", "vss", "vss", W=2.0, L=0.15,
            why="run switch, a few mV at the stage current"),
    ]

    # latch inverter drives n[i] from n[i+4]
    node_in, node_out = f"n{(i + 4) % 8}", f"n{i}"
    DEVICES += [
        mos(f"MPLC{i}", "pfet_01v8", f"latchp{i}", "vpc", "vdd", "vdd", **TRACK_P,
            why="latch starving, a quarter of the loop PMOS so alpha tracks coarse"),
        mos(f"MPL{i}", "pfet_01v8", node_out, node_in, f"latchp{i}", "vdd", W=2.0, L=0.15,
            why="latch inverter, wide enough that the starving device sets its current at ss"),
        mos(f"MNL{i}", "nfet_01v8", node_out, node_in, f"latchn{i}", "vss", W=0.5, L=0.15,
            why="latch inverter, half the loop inverter"),
        mos(f"MNLC{i}", "nfet_01v8", f"latchn{i}", "icoarse", "vss", "vss", **TRACK_N,
            why="latch starving, 0.35 of the loop NMOS so alpha tracks coarse"),
        mos(f"MNLF{i}", "nfet_01v8", f"latchn{i}", "ifine", "vss", "vss", **FINE_N,
            why="latch starving, fine share, one of the eight devices that MNDF mirrors"),
    ]

    # park devices, the same pair on every node for equal load
    high = i in PARK_HIGH
    DEVICES += [
        mos(f"MPP{i}", "pfet_01v8", f"n{i}", "run" if high else "vdd", "vdd", "vdd", W=0.42, L=0.15,
            why="park pull-up, minimum, stages are off while parked"),
        mos(f"MNP{i}", "nfet_01v8", f"n{i}", "vss" if high else "runb", "vss", "vss", W=0.42, L=0.15,
            why="park pull-down, minimum, stages are off while parked"),
    ]
