"""Pushing gain of the ring, in all and line by line.

The frequency follows three gate lines: the NMOS line (icoarse), the
filtered PMOS line (vpc, after the PMOS diode vpd) and the fine line
(ifine). A fractional change x_L of the current that line L sets moves the
frequency by

    d ln f = g_n x_n + g_p x_p + g_f x_f,

and iref moves all three lines by the same fraction, so the pushing gain g
from iref is g_n + g_p + g_f. The bench decks push iref, or draw a small
current from the PMOS diode or the fine diode, which moves that line alone;
the NMOS line cannot be moved alone (it feeds the PMOS diode), so g_n is what
is left of g. Each line's share w_L = g_L / g weights that line in the mix
whose noise and 1 MHz response give the shared term.
"""

from ..measure import phases
from ..noise import pushing_gain
from ..printed import parse_values
from . import BenchError, compose, run, simulate

LINES = ("n", "p", "f")
SOURCES = {"p": "ilinep", "f": "ilinef"}


def line_fractions(noise_deck, environment, trim, iref):
    """Fractional change of the PMOS and the fine line per ampere drawn from its diode."""
    deck, output = compose(noise_deck, environment, "lines", {**trim, "iref": f"{iref:g}"})
    printed = parse_values(run(deck, output).read_text(errors="replace"), ["line_p_per_a", "line_f_per_a"])
    fractions = {"p": printed["line_p_per_a"], "f": printed["line_f_per_a"]}
    for line, value in fractions.items():
        if value == 0:
            raise BenchError(f"drawing current from the {line} diode does not move its line")
    return fractions


def line_gains(ring_deck, noise_deck, environment, trim, iref, push, run_ns, start_ns, cycles):
    """Pushing gain g from iref and its parts g_n, g_p and g_f, from runs of ring_deck."""
    def frequency(name, **values):
        output = simulate(ring_deck, environment, name,
                          {**trim, "tstop": f"{run_ns}n", "iref": f"{iref:g}", **values})
        return phases(output, environment.vdd, start_ns * 1e-9, min_cycles=cycles).f_mhz

    total = pushing_gain(frequency("push_low", iref=f"{iref * (1 - push):.6g}"),
                         frequency("push_high", iref=f"{iref * (1 + push):.6g}"), push)
    gains = {}
    for line, per_ampere in line_fractions(noise_deck, environment, trim, iref).items():
        current = push / per_ampere
        low = frequency(f"push_{line}_low", **{SOURCES[line]: f"{-current:.6g}"})
        high = frequency(f"push_{line}_high", **{SOURCES[line]: f"{current:.6g}"})
        gains[line] = pushing_gain(low, high, push)
    gains["n"] = total - gains["p"] - gains["f"]
    return total, gains


def mix_weights(total, gains):
    """w_L = g_L / g of each line, as the parameters wn, wp and wf of the noise deck."""
    if total == 0:
        raise BenchError("the ring shows no pushing gain from iref")
    return {f"w{line}": f"{gains[line] / total:.6g}" for line in LINES}
