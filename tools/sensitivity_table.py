#!/usr/bin/env python3
"""Predicted spacing sigma per device class, from a sensitivity run and the cell netlists."""

import argparse
import re
import sys
from pathlib import Path

from aucro.mismatch import spacing_sigma_deg, threshold_sigma_mv, total_deg
from aucro.netlist import subckt_text
from aucro.printed import parse_values

STEP_MV = 10.0
CELLS = {"core": "aucro_core", "buf": "aucro_buf"}
SIZE = re.compile(r"\b(l|w|mult)=([0-9.eE+-]+)", re.IGNORECASE)


def sizes(netlist, cell, device):
    """(model, W, L, mult) of one device of a cell netlist."""
    body = re.sub(r"\n\s*\+", " ", subckt_text(netlist, cell))
    for line in body.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == device.lower():
            found = {key.lower(): value for key, value in SIZE.findall(line)}
            return tokens[5], float(found["w"]), float(found["l"]), int(float(found.get("mult", 1)))
    raise SystemExit(f"sensitivity_table: {cell} has no device {device}")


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
        model, width, length, mult = sizes(netlist, CELLS[group], device)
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
