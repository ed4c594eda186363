#!/usr/bin/env python3
"""Write the README's table of results from the values of a signoff run."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = {"schematic": "schematic", "extracted": "extracted layout", "model": "model"}


def rows(config):
    """Rows of a configuration and its includes, in file order."""
    data = tomllib.loads(Path(config).read_text())
    found = []
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        found += rows(ROOT / include)
    return found + data.get("spec", [])


def drawn_cells(config):
    """Cells that the configuration simulates from their layout."""
    data = tomllib.loads(Path(config).read_text())
    return [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def source_text(netlist, drawn):
    # signoff calls a run "schematic" unless every cell is drawn, so a run with
    # some cells extracted is named by those cells
    if netlist == "schematic" and drawn:
        return f"extracted {', '.join(drawn)}, other cells schematic"
    return SOURCES.get(netlist, netlist)


def worst(row, values):
    """The value with the least margin to the row's limits."""
    def margin(value):
        gaps = [value - row["min"]] if "min" in row else []
        gaps += [row["max"] - value] if "max" in row else []
        return min(gaps)
    return min(values, key=lambda item: margin(item[0]))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']} {unit}".strip()
    return f"at most {row['max']} {unit}".strip()


def statuses(table_md):
    """Statuses of the rows of signoff's own table, in order, by the rows' about text."""
    found = {}
    for line in Path(table_md).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 2:
            found.setdefault(cells[0], []).append(cells[-1])
    return found


def table(config, values_csv, run):
    status = statuses(Path(values_csv).with_name("table.md"))
    drawn = drawn_cells(config)
    measured = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            measured.setdefault(record["row"], []).append(
                (float(record["value"]), record["where"], record["netlist"]))
    lines = ["| Row | Figure | Limit | Worst at | Source | Status | Run |", "|---|---|---|---|---|---|---|"]
    for row in rows(config):
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        listed = status.get(row.get("about", row["name"]), [])
        state = (listed.pop(0) if listed else "not in the run's table").replace("|", "/")
        if row["name"] not in measured:
            lines.append(f"| {name} | none | {limit_text(row)} | | | {state} | {run} |")
            continue
        value, where, netlist = worst(row, measured[row["name"]])
        source = source_text(netlist, drawn)
        # the model bench compares the Verilog-A model with the transistors
        if row["figure"].startswith("model."):
            source = f"model against {source}"
        lines.append(f"| {name} | {value:.4g} {row.get('unit', '')} | {limit_text(row)} | {where} | "
                     f"{source} | {state} | {run} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(ROOT / "signoff" / "aucro.toml"))
    parser.add_argument("--values", default=str(ROOT / "build" / "signoff" / "aucro" / "spec" / "values.csv"))
    parser.add_argument("--run", required=True, help="name of the run, printed in every row")
    arguments = parser.parse_args()
    if not Path(arguments.values).is_file():
        print(f"results_table: {arguments.values} is missing", file=sys.stderr)
        return 1
    sys.stdout.write(table(arguments.config, arguments.values, arguments.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
