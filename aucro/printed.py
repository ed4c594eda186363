"""Lines of the form name = number, as printed by ngspice and the aucro tools."""

import math
import re

from .errors import MeasurementError

_ASSIGNMENT = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")


def parse_values(text, names=None):
    """Values of name = number lines in text (ngspice print or echo output).

    With names given, only those names are read and each must appear exactly
    once with a finite number. Without names, every line that holds an equals
    sign must read as name = number. Returns a dict name -> float.
    """
    wanted = None if names is None else set(names)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _ASSIGNMENT.match(line)
        if not match:
            if wanted is None and "=" in line:
                raise MeasurementError(f"line {number}: cannot read '{line.strip()}'")
            continue
        name, token = match.groups()
        if wanted is not None and name not in wanted:
            continue
        try:
            value = float(token)
        except ValueError:
            raise MeasurementError(f"line {number}: {name} = '{token}' is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"line {number}: {name} is {token}")
        if name in values:
            raise MeasurementError(f"line {number}: {name} is printed twice")
        values[name] = value

    missing = [name for name in (names or ()) if name not in values]
    if missing:
        raise MeasurementError(f"missing value {', '.join(missing)}")
    if not values:
        raise MeasurementError("no name = number line found")
    return values


def read_values(path, names=None):
    """parse_values on the contents of a text file."""
    try:
        with open(path, encoding="ascii") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    return parse_values(text, names)


def format_values(values):
    """One name = number line per entry; integers as they are, floats with 6 decimals."""
    lines = []
    for name, value in values.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value:.6f}")
    return "\n".join(lines) + "\n"
