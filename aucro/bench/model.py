"""K and D of the relaxation model from block benches of the transistor circuit."""

from ..blocks import gain_and_hysteresis, stage_delay, transfer_width
from ..wrdata import read_wrdata
from . import ROOT, simulate, trim_values

BENCHES = ROOT / "benches"
BLOCK = BENCHES / "model_block.sp"
LATCH = BENCHES / "model_latch.sp"
MODEL_TOP = ROOT / "model" / "aucro_model.spice"
OSDI = ROOT / "build" / "model" / "aucro.osdi"

CODES = (0, 15, 31)
FINE_MID = 8
FINE_ENDS = (0, 15)

# block runs: the held nodes step at STEP_NS, and n1 follows within about
# two nanoseconds even at code 0 at the slow corner
STEP_NS = 1.0
BLOCK_NS = 5.0


def delays(environment, coarse, fine):
    """Delay of loop stage 0 from n0 to n1 for each edge, with its latch helping and fighting."""
    found = {}
    for edge in ("fall", "rise"):
        for latch in ("help", "fight"):
            output = simulate(BLOCK, environment, f"block_c{coarse}_f{fine}_{edge}_{latch}",
                              {**trim_values(coarse, fine), "fall": int(edge == "fall"),
                               "help": int(latch == "help"), "tstep": f"{STEP_NS}n", "tstop": f"{BLOCK_NS}n"})
            time, columns = read_wrdata(output, ["v(xdut.n0)", "v(xdut.n1)"])
            found[edge, latch] = stage_delay(time, columns["v(xdut.n0)"], columns["v(xdut.n1)"],
                                             environment.vdd, STEP_NS * 1e-9)
    return found


def latch_width(environment):
    output = simulate(LATCH, environment, "latch", trim_values(CODES[1], FINE_MID))
    _, columns = read_wrdata(output, ["v(xdut.n5)", "i(vmid1)"], scale="v-sweep")
    return transfer_width(columns["v(xdut.n5)"], columns["i(vmid1)"])


def block_parameters(environment):
    """Figures of the block benches and the model card that they give, at one corner.

    Returns (values, gains, hystereses, card): values holds K, alpha and D at
    coarse 0, 15 and 31 (fine 8) and at fine 0 and 15 (coarse 15), and the
    latch width; card holds the model parameters as deck values.
    """
    vdd = environment.vdd
    values, gains, hystereses = {}, {}, {}
    for coarse in CODES:
        k, alpha, d = gain_and_hysteresis(delays(environment, coarse, FINE_MID), vdd)
        gains[coarse], hystereses[coarse] = k, d
        values.update({f"k_c{coarse}_per_ns": k * 1e-9, f"alpha_c{coarse}": alpha, f"d_c{coarse}_v": d})
    fine_ends = {}
    for fine in FINE_ENDS:
        _, alpha, d = gain_and_hysteresis(delays(environment, CODES[1], fine), vdd)
        fine_ends[fine] = d
        values.update({f"alpha_f{fine}": alpha, f"d_f{fine}_v": d})
    width, centre = latch_width(environment)
    values.update({"latch_width_v": width, "latch_centre_v": centre})

    card = {"k0": f"{gains[0]:.6e}", "k15": f"{gains[15]:.6e}", "k31": f"{gains[31]:.6e}",
            "d0": f"{hystereses[0]:.6f}", "d15": f"{hystereses[15]:.6f}", "d31": f"{hystereses[31]:.6f}",
            "dfine0": f"{fine_ends[0]:.6f}", "dfine15": f"{fine_ends[15]:.6f}", "latch_width": f"{width:.6f}"}
    return values, gains, hystereses, card

