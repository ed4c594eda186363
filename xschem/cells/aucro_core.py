from _devices import mos

NAME = "aucro_core"

PINS = [("vdd", "inout"), ("vss", "inout"), ("icoarse", "in"), ("ifine", "in"), ("run", "in"), ("runb", "in")] + [
    (f"n{i}", "inout") for i in range(8)
]

# Starving devices are sized for matching first (area), then for Vdsat at the
# largest code. Each reference is as wide as all the devices it drives, so the
# DACs run at eight times the stage current and the gate lines settle fast.
LOOP_N = dict(W=6.0, L=2.0)
LOOP_P = dict(W=20.0, L=1.5)
FINE_N = dict(W=1.0, L=1.0)
FINE_P = dict(W=2.0, L=1.0)
TRACK_N = dict(W=1.1, L=2.0)
TRACK_P = dict(W=3.6, L=1.5)
REFERENCE_RATIO = 8
FINE_RATIO = 16

# nodes that park high, a snapshot of the running mode
PARK_HIGH = (1, 3, 4, 6)


DEVICES = [
    # coarse reference
    mos("MNDC", "nfet_01v8", "icoarse", "icoarse", "vss", "vss", **LOOP_N, mult=REFERENCE_RATIO,
        why="coarse diode, eight loop starving devices"),
    mos("MNMC", "nfet_01v8", "vpc", "icoarse", "vss", "vss", **LOOP_N, mult=REFERENCE_RATIO,
        why="coarse mirror into the PMOS diode"),
    mos("MPDC", "pfet_01v8", "vpc", "vpc", "vdd", "vdd", **LOOP_P, mult=REFERENCE_RATIO,
        why="coarse PMOS diode, eight loop starving devices"),

    # fine reference
    mos("MNDF", "nfet_01v8", "ifine", "ifine", "vss", "vss", **FINE_N, mult=FINE_RATIO,
        why="fine diode, sixteen latch starving devices"),
    mos("MNMF", "nfet_01v8", "vpf", "ifine", "vss", "vss", **FINE_N, mult=FINE_RATIO,
        why="fine mirror into the PMOS diode"),
    mos("MPDF", "pfet_01v8", "vpf", "vpf", "vdd", "vdd", **FINE_P, mult=FINE_RATIO,
        why="fine PMOS diode, sixteen latch starving devices"),
]

for i in range(8):
    node_in, node_out = f"n{i}", f"n{(i + 1) % 8}"

    # loop stage i drives n[i+1]
    DEVICES += [
        mos(f"MPW{i}", "pfet_01v8", f"head{i}", "runb", "vdd", "vdd", W=4.0, L=0.15,
            why="run switch, a few mV at the stage current"),
        mos(f"MPS{i}", "pfet_01v8", f"loopp{i}", "vpc", f"head{i}", "vdd", **LOOP_P,
            why="loop starving, 30 um2 for matching"),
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
        mos(f"MPLF{i}", "pfet_01v8", f"latchp{i}", "vpf", "vdd", "vdd", **FINE_P,
            why="latch starving, fine share"),
        mos(f"MPLC{i}", "pfet_01v8", f"latchp{i}", "vpc", "vdd", "vdd", **TRACK_P,
            why="latch starving, 0.18 of the loop so alpha tracks coarse"),
        mos(f"MPL{i}", "pfet_01v8", node_out, node_in, f"latchp{i}", "vdd", W=1.0, L=0.15,
            why="latch inverter, half the loop inverter"),
        mos(f"MNL{i}", "nfet_01v8", node_out, node_in, f"latchn{i}", "vss", W=0.5, L=0.15,
            why="latch inverter, half the loop inverter"),
        mos(f"MNLC{i}", "nfet_01v8", f"latchn{i}", "icoarse", "vss", "vss", **TRACK_N,
            why="latch starving, 0.18 of the loop so alpha tracks coarse"),
        mos(f"MNLF{i}", "nfet_01v8", f"latchn{i}", "ifine", "vss", "vss", **FINE_N,
            why="latch starving, fine share"),
    ]

    # park devices, the same pair on every node for equal load
    high = i in PARK_HIGH
    DEVICES += [
        mos(f"MPP{i}", "pfet_01v8", f"n{i}", "run" if high else "vdd", "vdd", "vdd", W=0.42, L=0.15,
            why="park pull-up, minimum, stages are off while parked"),
        mos(f"MNP{i}", "nfet_01v8", f"n{i}", "vss" if high else "runb", "vss", "vss", W=0.42, L=0.15,
            why="park pull-down, minimum, stages are off while parked"),
    ]
