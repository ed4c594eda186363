#!/usr/bin/env python3
"""Run one command bench with the passives of the other process extreme (outside CI).

The locked corners pair fast transistors with low resistance and capacitance
and slow ones with high. This runs a bench of signoff/aucro.toml from the
header of a signoff run at ff_85C_1v98 or ss_n40C_1v62, with the resistor and
capacitor parameters of the opposite extreme swapped in.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWAP = {"low": "high", "high": "low"}
PASSIVES = re.compile(r"(parameters_(?:res|cap)_|res_|__cap_)(low|high)")


def swapped_header(text):
    """Header text with every low resistor and capacitor set made high, and the other way round."""
    swapped, count = PASSIVES.subn(lambda match: match.group(1) + SWAP[match.group(2)], text)
    if count < 4:
        raise SystemExit(f"passive_crossing: {count} passive parameter files found in the header, 4 expected")
    return swapped


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", help="bench name, such as osc (runs benches/BENCH.py)")
    parser.add_argument("run_folder", help="folder of a signoff sim run of that bench at ff_85C_1v98 or "
                                           "ss_n40C_1v62, holding header.spice and cells.spice")
    parser.add_argument("--vdd", type=float, required=True, help="supply of that corner in V")
    parser.add_argument("--out", required=True, help="folder for the crossed run")
    parser.add_argument("--spiceinit", help="folder of the .spiceinit that signoff wrote for that run "
                                            "(default: the spice folder of its signoff output)")
    args = parser.parse_args()

    source = Path(args.run_folder).resolve()
    # signoff starts ngspice in its compatibility mode from this file, and a
    # run without it reads several percent fast
    spiceinit = Path(args.spiceinit) if args.spiceinit else source.parents[2] / "spice"
    if not (spiceinit / ".spiceinit").is_file():
        raise SystemExit(f"passive_crossing: no .spiceinit in {spiceinit}")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    header.write_text(swapped_header((source / "header.spice").read_text()))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str((source / "cells.spice").resolve()),
                       SIGNOFF_DIR=str(out), SIGNOFF_VDD=f"{args.vdd:g}",
                       SPICE_USERINIT_DIR=str(spiceinit.resolve()))
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{args.bench}.py")], env=environment,
                          cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
