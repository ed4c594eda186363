"""Synthetic ngspice wrdata waveforms of known phase; run it to rewrite tests/cases."""

import argparse
import pathlib

import numpy as np

VDD = 1.8
FREQUENCY = 300e6
PHASES = 8
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def time_grid(stop, step, seed=1):
    """Nonuniform time points from 0 to at most stop (s), steps between 0.5 and 1.5 step."""
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step * 2) + 2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def square(position, duty, width):
    """Square wave from 0 to 1 with tanh edges, as a function of the cycle position.

    It crosses 1/2 rising at whole positions and falling at whole positions
    plus duty. width is the edge time constant in cycles.
    """
    fraction = position - np.floor(position)

    def step(x):
        return 0.5 * (1 + np.tanh(x / width))

    level = np.zeros_like(fraction)
    for shift in (-1, 0, 1):
        level += step(fraction - shift) - step(fraction - shift - duty)
    return level


def eight_phase(frequency=FREQUENCY, stop=None, step=5e-12, vdd=VDD, offsets_deg=None,
                duty_pct=None, decay=None, rise=60e-12, current=None, seed=1):
    """Outputs v(ph0)..v(ph7) of a known eight-phase oscillator.

    ph0 rises at (n + 1/2) / frequency. ph[k] lags ph0 by 45 k + offsets_deg[k]
    degrees, where the offsets are scaled by exp(-t / decay) when decay (s) is
    given. duty_pct sets each duty cycle and rise the 10-90 % edge time (s).
    current = (mean, ripple) in A adds i(vdd) = -(mean + ripple sin(2 pi 8 f t)).
    The run lasts stop (s), twelve periods by default.
    Returns (time, columns) with columns a dict name -> values.
    """
    period = 1 / frequency
    stop = 12 * period if stop is None else stop
    offsets_deg = np.zeros(PHASES) if offsets_deg is None else np.asarray(offsets_deg, float)
    duty_pct = np.full(PHASES, 50.0) if duty_pct is None else np.asarray(duty_pct, float)
    width = rise / (2 * np.arctanh(0.8)) / period

    time = time_grid(stop, step, seed)
    envelope = np.exp(-time / decay) if decay else 1.0
    columns = {}
    for k in range(PHASES):
        lag = 360.0 / PHASES * k + offsets_deg[k] * envelope
        position = frequency * time - lag / 360 - 0.5
        columns[f"v(ph{k})"] = vdd * square(position, duty_pct[k] / 100, width)
    if current is not None:
        mean, ripple = current
        columns["i(vdd)"] = -(mean + ripple * np.sin(2 * np.pi * PHASES * frequency * time))
    return time, columns


def single_output(frequency=FREQUENCY, stop=None, step=5e-12, vdd=VDD, jump_time=None,
                  jump_cycles=0.0, rise=60e-12, seed=1):
    """One output that rises at (n + 1/2) / frequency and, from jump_time (s) on,
    jump_cycles of a period earlier. Returns (time, values)."""
    period = 1 / frequency
    stop = 20 * period if stop is None else stop
    time = time_grid(stop, step, seed)
    position = frequency * time - 0.5
    if jump_time is not None:
        position = position + jump_cycles * (time >= jump_time)
    width = rise / (2 * np.arctanh(0.8)) / period
    return time, vdd * square(position, 0.5, width)


def wrdata_text(time, columns):
    """Text of an ngspice wrdata file with wr_singlescale, wr_vecnames and numdgt=7."""
    names = ["time"] + list(columns)
    lines = [" " + "".join(f"{name:<15}" for name in names)]
    table = np.column_stack([time] + [columns[name] for name in columns])
    for row in table:
        lines.append("".join(f"{value: .7e} " for value in row))
    return "\n".join(lines) + "\n"


def write_wrdata(path, time, columns):
    """Write time and columns as an ngspice wrdata file."""
    pathlib.Path(path).write_text(wrdata_text(time, columns), encoding="ascii")


def short_case():
    """Twelve rows of all eight outputs and i(vdd), for the reader cases."""
    time, columns = eight_phase(stop=1.2e-9, step=100e-12, current=(1.5e-3, 0.2e-3), seed=7)
    return time[:12], {name: values[:12] for name, values in columns.items()}


def case_texts():
    """Text of every case file, by file name."""
    time, columns = short_case()
    good = wrdata_text(time, columns)
    lines = good.splitlines(keepends=True)

    def edited(row, column, token):
        fields = lines[row].split()
        fields[column] = token
        line = "".join(f"{field:>14} " for field in fields) + "\n"
        return "".join(lines[:row] + [line] + lines[row + 1:])

    without_ph5 = {name: values for name, values in columns.items() if name != "v(ph5)"}
    two_scales = " time           v(ph0)         time           v(ph1)         \n" + "".join(
        f"{t: .7e} {a: .7e} {t: .7e} {b: .7e} \n"
        for t, a, b in zip(time, columns["v(ph0)"], columns["v(ph1)"])
    )
    return {
        "short.txt": good,
        "truncated.txt": good[: len(good) - len(lines[-1]) // 2],
        "truncated_number.txt": good[: len(good) - len("e-03 \n")],
        "garbled.txt": edited(6, 3, "1.23x4567e-01"),
        "nan_value.txt": edited(8, 5, "nan"),
        "missing_column.txt": "".join(lines[:5] + [lines[5].rsplit(" ", 2)[0] + " \n"] + lines[6:]),
        "missing_vector.txt": wrdata_text(time, without_ph5),
        "time_order.txt": "".join(lines[:4] + [lines[5], lines[4]] + lines[6:]),
        "no_header.txt": "".join(lines[1:]),
        "two_scales.txt": two_scales,
        "few_rows.txt": "".join(lines[:4]),
        "empty.txt": "",
    }


def write_cases(folder=CASES):
    """Write every case file into folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in case_texts().items():
        (folder / name).write_text(text, encoding="ascii", newline="")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Rewrite the aucro test case files.")
    parser.add_argument("--out", default=str(CASES), help="target folder")
    write_cases(parser.parse_args().out)
