"""Start-up settle time of the eight phases, as a function and a command."""

import argparse
import sys

import numpy as np

from .edges import rising_edges
from .errors import MeasurementError
from .phases import (PHASE_NAMES, check_arrays, check_swing, check_tail, check_vdd,
                     cycle_spacings, phase_vectors)
from .printed import format_values
from .wrdata import read_wrdata


def settle_time_ns(time, outputs, vdd, tolerance_deg=2.0, min_cycles=5, enable=0.0,
                   names=PHASE_NAMES):
    """Settle time in ns of a start-up transient.

    time is in s, outputs holds ph0..ph7 in V and enable is the time (s) at
    which en rises. The result runs from enable to the first ph0 rise after
    which every whole ph0 period up to the end of the run has one rise of
    every output in the order ph0..ph7 and every spacing within
    45 +/- tolerance_deg. At least min_cycles such periods must close the run
    and every output must swing rail to rail over them, else MeasurementError.
    """
    time, outputs = check_arrays(time, outputs, names)
    vdd = check_vdd(vdd)
    if not 0 < tolerance_deg <= 22.5:
        raise ValueError("tolerance_deg must be above 0 and at most 22.5")
    if min_cycles < 1:
        raise ValueError("min_cycles must be at least 1")

    rises = [rising_edges(time, values, vdd / 2) for values in outputs]
    starts = rises[0][rises[0] >= enable]
    if len(starts) - 1 < min_cycles:
        raise MeasurementError(
            f"{names[0]} has {max(len(starts) - 1, 0)} whole periods after en, "
            f"at least {min_cycles} needed, the outputs never settle"
        )
    check_tail(starts, time[-1], names[0])

    _, faults = cycle_spacings(starts, rises, names, tolerance_deg)
    if faults[-1]:
        raise MeasurementError(f"the outputs never settle: {faults[-1]}")
    unsettled = [index for index, fault in enumerate(faults) if fault]
    first = unsettled[-1] + 1 if unsettled else 0
    settled = len(faults) - first
    if settled < min_cycles:
        raise MeasurementError(
            f"only {settled} settled periods close the run, {min_cycles} needed "
            f"(last fault: {faults[unsettled[-1]]})"
        )
    check_swing(time, outputs, names, vdd, starts[first], starts[-1])
    return float((starts[first] - enable) * 1e9)


def cycle_frequency_error_pct(time, values, vdd, steady_mhz, start, name="ph0", min_cycles=2):
    """Largest frequency error of any single period of one output after start, in %.

    Each period between two rises at vdd/2 after start (s) is compared with
    steady_mhz, the frequency of a run that began with the bias at its
    operating point, and the largest of |f/f_steady - 1| is returned. The
    output must swing rail to rail after start and hold min_cycles whole
    periods there.
    """
    time, (values,) = check_arrays(time, [values], (name,), count=1)
    vdd = check_vdd(vdd)
    if not (steady_mhz > 0 and np.isfinite(steady_mhz)):
        raise ValueError(f"steady_mhz must be positive, got {steady_mhz}")
    check_swing(time, [values], (name,), vdd, start, time[-1])
    rises = rising_edges(time, values, vdd / 2)
    rises = rises[rises >= start]
    if len(rises) - 1 < min_cycles:
        raise MeasurementError(
            f"{name} has {max(len(rises) - 1, 0)} whole periods after {start * 1e9:.3f} ns, "
            f"at least {min_cycles} needed"
        )
    cycle_mhz = 1e-6 / np.diff(rises)
    return float(100 * np.max(np.abs(cycle_mhz / steady_mhz - 1)))


def settle_file(path, vdd, tolerance_deg=2.0, min_cycles=5, enable=0.0, template="v(ph{})"):
    """settle_time_ns on a wrdata file; vdd in V, enable in s."""
    vectors = phase_vectors(template)
    time, columns = read_wrdata(path, vectors)
    return settle_time_ns(
        time, [columns[name] for name in vectors], vdd, tolerance_deg=tolerance_deg,
        min_cycles=min_cycles, enable=enable, names=vectors,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m aucro.settle",
        description="Print the time from en to settled eight-phase operation.",
    )
    parser.add_argument("file", help="ngspice wrdata file of a start-up run")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage in V")
    parser.add_argument("--tolerance-deg", type=float, default=2.0, help="allowed spacing error")
    parser.add_argument("--min-cycles", type=int, default=5, help="settled periods needed at the end")
    parser.add_argument("--enable-ns", type=float, default=0.0, help="time at which en rises")
    parser.add_argument("--outputs", default="v(ph{})", help="output vector names, {} is the index")
    args = parser.parse_args(argv)

    try:
        settle_ns = settle_file(
            args.file, args.vdd, tolerance_deg=args.tolerance_deg, min_cycles=args.min_cycles,
            enable=args.enable_ns * 1e-9, template=args.outputs,
        )
    except (MeasurementError, ValueError) as error:
        print(f"aucro.settle: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_values({"settle_ns": settle_ns}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
