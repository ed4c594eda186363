"""Secant search of an integer trim code for a target frequency."""

import math

from .errors import MeasurementError


class SearchError(MeasurementError):
    """A trim search cannot go on; table holds the codes measured so far."""

    def __init__(self, message, table):
        super().__init__(message)
        self.table = dict(sorted(table.items()))


def search_code(measure, target, lowest, highest, first=None, second=None, max_runs=8):
    """Find the code in lowest..highest whose frequency is nearest target.

    measure(code) returns the frequency at an integer code, in the unit of
    target, and may raise to report a failed run. Frequency must rise with
    code. The search starts at first and second (default: the range ends) and
    goes on by the secant through the last two runs, rounded and kept between
    the nearest measured codes on either side of the target. No code is
    measured twice. It stops when two adjacent codes bracket the target, when
    the target lies beyond a measured range end, or after max_runs runs.
    Returns (code, table): the measured code nearest the target (the lower
    one on a tie) and a dict code -> frequency in code order. A failed run
    or a frequency that does not rise with code raises SearchError.
    """
    lowest, highest = _integer(lowest, "lowest"), _integer(highest, "highest")
    first = lowest if first is None else _integer(first, "first")
    second = highest if second is None else _integer(second, "second")
    if highest <= lowest:
        raise ValueError("highest must be above lowest")
    if not (lowest <= first <= highest and lowest <= second <= highest) or first == second:
        raise ValueError("first and second must be two different codes within the range")
    if max_runs < 2:
        raise ValueError("max_runs must be at least 2")
    target = float(target)
    table = {}

    def run(code):
        try:
            value = float(measure(code))
        except Exception as error:
            raise SearchError(f"run at code {code} failed: {error}", table) from error
        if not math.isfinite(value):
            raise SearchError(f"run at code {code} gave frequency {value}", table)
        table[code] = value
        _check_rising(table)

    run(first)
    run(second)
    previous, latest = first, second
    while len(table) < max_runs:
        if target in table.values():
            break
        below = [code for code, value in table.items() if value < target]
        above = [code for code, value in table.items() if value > target]
        floor = max(below) + 1 if below else lowest
        ceiling = min(above) - 1 if above else highest
        if floor > ceiling:
            break

        slope = (table[latest] - table[previous]) / (latest - previous)
        guess = latest + (target - table[latest]) / slope
        code = min(max(math.floor(guess + 0.5), floor), ceiling)
        run(code)
        previous, latest = latest, code

    best = min(table, key=lambda code: (abs(table[code] - target), code))
    return best, dict(sorted(table.items()))


def _check_rising(table):
    codes = sorted(table)
    for lower, upper in zip(codes, codes[1:]):
        if not table[upper] > table[lower]:
            raise SearchError(
                f"frequency does not rise with code: {table[lower]:g} at code {lower}, "
                f"{table[upper]:g} at code {upper}",
                table,
            )


def _integer(value, name):
    if isinstance(value, bool) or int(value) != value:
        raise ValueError(f"{name} must be an integer code, got {value!r}")
    return int(value)
