#!/usr/bin/env python3
"""Mean and sigma of bench figures over the mismatch samples of a signoff sim run."""

import argparse
import re
import statistics
import sys
from pathlib import Path

from aucro import MeasurementError
from aucro.printed import read_values

SAMPLE = re.compile(r"_sample_(\d+)$")


def sample_logs(folder):
    """command.log of every sample folder below folder, by sample number."""
    logs = {}
    for path in Path(folder).rglob("command.log"):
        match = SAMPLE.search(path.parent.name)
        if match:
            logs[int(match.group(1))] = path
    if not logs:
        raise MeasurementError(f"{folder} holds no sample folder with a command.log")
    return dict(sorted(logs.items()))


def summary(folder, figures):
    """{figure: (count, mean, sigma, worst sample)}; sigma with n - 1, worst the furthest from the mean."""
    logs = sample_logs(folder)
    if len(logs) < 2:
        raise MeasurementError(f"{folder} holds {len(logs)} sample, at least 2 needed")
    table = {}
    for figure in figures:
        values = {}
        for sample, path in logs.items():
            try:
                values[sample] = read_values(path, [figure])[figure]
            except MeasurementError as error:
                raise MeasurementError(f"sample {sample}: {error}") from None
        mean = statistics.fmean(values.values())
        worst = max(values, key=lambda sample: abs(values[sample] - mean))
        table[figure] = (len(values), mean, statistics.stdev(values.values()), worst)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="--out folder of signoff sim with --samples")
    parser.add_argument("figure", nargs="+", help="figure names as the bench prints them")
    args = parser.parse_args(argv)
    try:
        table = summary(args.folder, args.figure)
    except MeasurementError as error:
        print(f"sample_sigma: error: {error}", file=sys.stderr)
        return 1
    for figure, (count, mean, sigma, worst) in table.items():
        print(f"{figure}: {count} samples, mean {mean:.6g}, sigma {sigma:.6g}, furthest sample {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
