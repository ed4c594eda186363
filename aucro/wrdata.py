"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import re

import numpy as np

from .errors import MeasurementError

MIN_ROWS = 10

_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?(nan|inf|infinity)", re.IGNORECASE)


def read_wrdata(path, names=(), min_rows=MIN_ROWS, scale="time"):
    """Read an ngspice wrdata file into (time, vectors).

    time is a float array in s, or the swept value of a .dc run when scale
    names its column ("v-sweep"). vectors maps each header name exactly as
    written (for example "v(ph0)" or "i(vdd)") to its values in V or A. Every
    name in names must be present. Any missing, truncated or garbled input
    raises MeasurementError with the line and column concerned.
    """
    path = str(path)
    try:
        with open(path, "rb") as stream:
            raw = stream.read()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None

    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    # A row cut inside its last number still parses, so the missing final
    # newline is the only sign of it.
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line has no newline, the file is truncated")
    lines = text.replace("\r\n", "\n").rstrip().split("\n")

    header = _read_header(path, lines[0], scale)
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    for number, line in enumerate(rows, start=2):
        if not line.strip():
            raise MeasurementError(f"{path}: line {number} is blank")

    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(
            f"{path}: missing vector {', '.join(missing)} (file has {' '.join(header)})"
        )

    try:
        table = np.loadtxt(rows, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        _locate_bad_value(path, header, rows)
        raise MeasurementError(f"{path}: unreadable data ({error})") from None
    if table.shape[1] != len(header):
        _locate_bad_value(path, header, rows)

    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, column = bad[0]
        raise MeasurementError(
            f"{path}: line {row + 2}, column {header[column]}: value is {table[row, column]}"
        )

    time = table[:, 0]
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if len(stalled):
        row = stalled[0] + 1
        raise MeasurementError(
            f"{path}: line {row + 2}: time {time[row]:.7e} s does not increase on the line before"
        )

    vectors = {name: table[:, column].copy() for column, name in enumerate(header) if column}
    return time.copy(), vectors


def _read_header(path, line, scale):
    header = line.split()
    if _NUMBER.fullmatch(header[0]):
        raise MeasurementError(f"{path}: no header line (write with 'set wr_vecnames')")
    if header[0] != scale:
        raise MeasurementError(f"{path}: first column is '{header[0]}', expected {scale}")
    if len(header) < 2:
        raise MeasurementError(f"{path}: header names no vector after time")
    seen = set()
    for name in header:
        if name in seen:
            raise MeasurementError(
                f"{path}: column {name} appears twice (write with 'set wr_singlescale')"
            )
        seen.add(name)
    return header


def _locate_bad_value(path, header, rows):
    for number, line in enumerate(rows, start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(tokens)} values, the header names {len(header)}"
            )
        for name, token in zip(header, tokens):
            if not _NUMBER.fullmatch(token):
                raise MeasurementError(f"{path}: line {number}, column {name}: '{token}' is not a number")
