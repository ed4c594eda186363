from _devices import nmos, pmos

NAME = "aucro_buf"

PINS = [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("out", "out")]

# Each input inverter is sized for threshold matching within 2.5 um2 of gate per
# pin, and is strong enough to switch near its own threshold on a 2 V/ns ramp.
# The two halves meet only at the second level, where the cross-coupled pair
# averages c and d, so each output edge follows the crossing of inp and inn.
INPUT_N = dict(wn=2.7, ln=0.3)
INPUT_P = dict(wp=9.0, lp=0.15)
SECOND_N = dict(wn=1.4, ln=0.4)
SECOND_P = dict(wp=2.0, lp=0.15)
CROSS_N = dict(wn=0.8, ln=0.3)
CROSS_P = dict(wp=1.6, lp=0.15)
DRIVER_N = dict(W=1.2, L=0.15)
DRIVER_P = dict(W=3.6, L=0.15)


def stage(tag, node_in, node_out, n, p, why_n, why_p):
    """An inverter whose NMOS and PMOS lengths differ."""
    return [
        pmos(f"MP{tag}", node_out, node_in, "vdd", p["wp"], p["lp"], why=why_p),
        nmos(f"MN{tag}", node_out, node_in, "vss", n["wn"], n["ln"], why=why_n),
    ]


INPUT_WHY = ("input NMOS, 0.81 um2 for 5 mV of threshold sigma, as the PMOS",
             "input PMOS, 1.35 um2 for 5 mV of threshold sigma, minimum length to switch near mid-rail")
SECOND_WHY = ("second level, 0.56 um2 so its threshold adds about 0.6 ps",
              "second level, minimum length for a rise as fast as the fall")
CROSS_WHY = ("cross-couple, about half the second level, averages the c and d edges",
             "cross-couple, about half the second level, averages the c and d edges")

DEVICES = (
    stage("1A", "inp", "a", INPUT_N, INPUT_P, *INPUT_WHY)
    + stage("1B", "inn", "b", INPUT_N, INPUT_P, *INPUT_WHY)
    + stage("2C", "a", "c", SECOND_N, SECOND_P, *SECOND_WHY)
    + stage("2D", "b", "d", SECOND_N, SECOND_P, *SECOND_WHY)
    + stage("YC", "d", "c", CROSS_N, CROSS_P, *CROSS_WHY)
    + stage("YD", "c", "d", CROSS_N, CROSS_P, *CROSS_WHY)
    + [
        pmos("MP3", "out", "d", "vdd", **DRIVER_P,
             why="driver, three times the NMOS for equal edges at ss, clock pin and 20 fF in 200 ps"),
        nmos("MN3", "out", "d", "vss", **DRIVER_N, why="driver, clock pin and 20 fF"),
        # Gate-only copies of the driver give c the load of d without a
        # switching drain, which would cost current.
        pmos("MP3D", "vdd", "c", "vdd", **DRIVER_P, why="dummy driver gate, equal load on c and d"),
        nmos("MN3D", "vss", "c", "vss", **DRIVER_N, why="dummy driver gate, equal load on c and d"),
    ]
)

# schematic placement
GROUPS = [
    dict(title="Input inverters", columns=[["MP1A", "MN1A"], ["MP1B", "MN1B"]]),
    dict(title="Second level and cross-couple",
         columns=[["MP2C", "MN2C"], ["MPYC", "MNYC"], ["MPYD", "MNYD"], ["MP2D", "MN2D"]]),
    dict(title="Driver and its dummy", columns=[["MP3", "MN3"], ["MP3D", "MN3D"]]),
]
