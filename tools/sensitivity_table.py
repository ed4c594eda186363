#!/usr/bin/env python3
"""Predicted spacing sigma per device class, from a sensitivity run and the cell netlists."""

import argparse
import re
import sys
from pathlib import Path

from aucro import MeasurementError
from aucro.mismatch import spacing_sigma_deg, threshold_sigma_mv, total_deg
from aucro.netlist import mos_size
from aucro.printed import parse_values

STEP_MV = 10.0
CELLS = {"core": "aucro_core", "buf": "aucro_buf"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="command.log of a sensitivity run")
    parser.add_argument("netlist", help="cells.spice of the same run")
    args = parser.parse_args()

    text = Path(args.log).read_text(errors="replace")
    names = re.findall(r"^(\w+)_rss_deg\s*=", text, re.MULTILINE)
    if not names:
        raise SystemExit("sensitivity_table: the log holds no rss figure")
    values = parse_values(text, [f"{name}_rss_deg" for name in names])
    netlist = Path(args.netlist).read_text()

    print("| Device | W/L | Threshold sigma | Spacing change per 10 mV (rss) | Spacing sigma |")
    print("|---|---|---|---|---|")
    shares = {key: [] for key in CELLS}
    for name in names:
        group, _, device = name.partition("_")
        try:
            model, width, length, mult = mos_size(netlist, CELLS[group], device)
        except MeasurementError as error:
            raise SystemExit(f"sensitivity_table: {error}") from None
        sigma = threshold_sigma_mv(model, width, length, mult)
        share = spacing_sigma_deg(values[f"{name}_rss_deg"], STEP_MV, sigma)
        shares[group].append(share)
        print(f"| {group} {device.upper()} | {width:g}/{length:g} | {sigma:.2f} mV "
              f"| {values[f'{name}_rss_deg']:.4f} deg | {share:.3f} deg |")
    for group, cell in CELLS.items():
        print(f"\n{cell}: {total_deg(shares[group]):.3f} deg", end="")
    print(f"\nin all: {total_deg(shares['core'] + shares['buf']):.3f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
