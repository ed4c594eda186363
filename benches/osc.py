#!/usr/bin/env python3
"""osc bench: the coarse code nearest 300 MHz, then a longer run there."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aucro.bench import cpu_seconds, main, phases, simulate, trim_values  # noqa: E402
from aucro.trim import FINE_MID, search_coarse  # noqa: E402

DECK = Path(__file__).with_name("osc.sp")
FINAL_NS = 30
FINAL_START_NS = 12


def osc(environment):
    code, _ = search_coarse(DECK, environment)
    output = simulate(DECK, environment, f"final_c{code}",
                      {**trim_values(code, FINE_MID), "tstop": f"{FINAL_NS}n"})
    result = phases(output, environment.vdd, FINAL_START_NS * 1e-9, current="i(vsupply)")
    values = {"coarse_code": code}
    values.update(result.figures())
    values["cpu_s"] = cpu_seconds()
    return values


if __name__ == "__main__":
    sys.exit(main(osc))
