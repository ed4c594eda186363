"""Eight-phase figures of an ngspice wrdata file, as a function and a command."""

import argparse
import sys

from .errors import MeasurementError
from .phases import measure_phases, phase_vectors
from .printed import format_values
from .wrdata import read_wrdata


def measure_file(path, vdd, start=0.0, cycles=None, current=None, current_sign=-1.0,
                 template="v(ph{})"):
    """measure_phases on a wrdata file.

    vdd is in V and start in s. current names the supply current vector (for
    example "i(vdd)") or is None. template gives the output vector names.
    """
    vectors = phase_vectors(template)
    wanted = vectors + ([current] if current else [])
    time, columns = read_wrdata(path, wanted)
    return measure_phases(
        time, [columns[name] for name in vectors], vdd, start=start, cycles=cycles,
        current=columns[current] if current else None, current_sign=current_sign,
        names=vectors,
    )


def phases(output, vdd, start, current=None, min_cycles=3):
    """measure_phases of ph0..ph7 in a bench's wrdata file, start in s."""
    time, columns = read_wrdata(output, phase_vectors() + ([current] if current else []))
    return measure_phases(time, [columns[name] for name in phase_vectors()], vdd, start=start,
                          current=columns[current] if current else None, min_cycles=min_cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m aucro.measure",
        description="Print frequency, phase spacing, duty and supply current of ph0..ph7.",
    )
    parser.add_argument("file", help="ngspice wrdata file")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage in V")
    parser.add_argument("--start-ns", type=float, default=0.0, help="ignore the run before this time")
    parser.add_argument("--cycles", type=int, help="measure only the last CYCLES whole periods")
    parser.add_argument("--current", help="supply current vector, for example 'i(vdd)'")
    parser.add_argument("--current-sign", type=int, choices=(-1, 1), default=-1,
                        help="sign that makes the supply draw positive (ngspice source currents: -1)")
    parser.add_argument("--outputs", default="v(ph{})", help="output vector names, {} is the index")
    args = parser.parse_args(argv)

    try:
        result = measure_file(
            args.file, args.vdd, start=args.start_ns * 1e-9, cycles=args.cycles,
            current=args.current, current_sign=args.current_sign, template=args.outputs,
        )
    except (MeasurementError, ValueError) as error:
        print(f"aucro.measure: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_values(result.figures()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
