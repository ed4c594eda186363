#!/usr/bin/env python3
"""osc bench: the coarse code nearest 300 MHz, then a longer run there."""

import math
import sys
from pathlib import Path

from aucro.bench import cpu_seconds, main, simulate, trim_values
from aucro.bench.trim import FINE_MID, search_coarse
from aucro.measure import phases

DECK = Path(__file__).with_name("osc.sp")
FINAL_NS = 30
FINAL_START_NS = 12
# The final run holds at least this many periods after FINAL_START_NS at the
# frequency that the search found, so that a ring far below 300 MHz (a code
# range that falls short) is still measured; at 300 MHz FINAL_NS gives 5.4.
FINAL_PERIODS = 5


def osc(environment):
    code, table = search_coarse(DECK, environment)
    final_ns = max(FINAL_NS, math.ceil(FINAL_START_NS + FINAL_PERIODS * 1e3 / table[code]))
    output = simulate(DECK, environment, f"final_c{code}",
                      {**trim_values(code, FINE_MID), "tstop": f"{final_ns}n"})
    result = phases(output, environment.vdd, FINAL_START_NS * 1e-9, current="i(vsupply)")
    values = {"coarse_code": code}
    values.update(result.figures())
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    sys.exit(main(osc))
