"""Bench harness: the AUCRO decks composed and run under signoff's header and cell netlist."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from ..errors import MeasurementError
from ..printed import format_values

# signoff starts every command bench in the project's root, and the benches of
# a fault in the root of its patched copy. The top level and the bench folder
# are taken from there and not from the installed package, which would miss a
# patched top level.
ROOT = Path.cwd()
TOP_LEVEL = ROOT / "spice" / "aucro.spice"
PARAM_LINE = re.compile(r"^\* bench parameters\n\.param\s+", re.MULTILINE)
NGSPICE_ERRORS = re.compile(r"(?im)^.*\b(error|fatal|aborted|doAnalyses|could not find|no such)\b.*$")


class BenchError(RuntimeError):
    """A simulation that did not run to its end or could not be read."""


class Environment:
    """What signoff hands a command bench, checked before any run."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        for path in (self.header, self.netlist, TOP_LEVEL):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


def compose(template, environment, name, values, top_level=TOP_LEVEL):
    """Deck text of a bench template with its bench parameters set to values.

    The header, the cell netlist and the top level are included after the
    title line. Every value of the template's `.param bench` line must be
    known, so that a renamed parameter cannot silently keep its default.
    """
    text = Path(template).read_text()
    match = PARAM_LINE.search(text)
    if not match:
        raise BenchError(f"{template} has no '* bench parameters' .param line")
    line_end = text.index("\n", match.end())
    defaults = dict(item.split("=", 1) for item in text[match.end():line_end].split())
    unknown = set(values) - set(defaults)
    if unknown:
        raise BenchError(f"{template} has no parameter {', '.join(sorted(unknown))}")
    merged = {**defaults, **{key: str(value) for key, value in values.items()}}
    params = "* bench parameters\n.param " + " ".join(f"{key}={value}" for key, value in merged.items())
    text = text[:match.start()] + params + text[line_end:]
    title, _, body = text.partition("\n")
    includes = (f".include {environment.header}\n.include {environment.netlist}\n"
                f".include {top_level}\n")
    output = environment.folder / f"{name}.txt"
    body = body.replace("WAVEFORM_FILE", str(output)).replace("BENCH_DIR", str(ROOT / "benches"))
    deck = environment.folder / f"{name}.sp"
    deck.write_text(f"{title} ({name})\n{includes}{body}")
    return deck, output


def run(deck, output, patterns=(), allowed=None):
    """Run one deck in ngspice batch mode and check that it wrote its waveforms.

    Every log line that matches NGSPICE_ERRORS or one of patterns is a
    failure, unless it is a warning or holds the text allowed.
    """
    if output.exists():
        output.unlink()
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=deck.parent)
    text = log.read_text(errors="replace")
    errors = [match.group(0).strip() for pattern in (NGSPICE_ERRORS, *patterns) for match in pattern.finditer(text)
              if "warning" not in match.group(0).lower() and not (allowed and allowed in match.group(0))]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {detail}")
    if not output.is_file():
        raise BenchError(f"ngspice wrote no waveforms for {deck.name}")
    return log


def simulate(template, environment, name, values, top_level=TOP_LEVEL):
    deck, output = compose(template, environment, name, values, top_level)
    run(deck, output)
    return output


def code_bits(code, width):
    if not 0 <= code < 2 ** width:
        raise BenchError(f"code {code} is outside 0..{2 ** width - 1}")
    return {f"b{k}": (code >> k) & 1 for k in range(width)}


def trim_values(coarse, fine):
    values = {f"c{k}": bit for k, bit in enumerate(code_bits(coarse, 5).values())}
    values.update({f"f{k}": bit for k, bit in enumerate(code_bits(fine, 4).values())})
    return values


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(values):
    sys.stdout.write(format_values(values))
    sys.stdout.flush()


def main(body):
    """Run a bench body; any failure prints a message and no figure."""
    try:
        values = body(Environment())
    except (BenchError, MeasurementError, ValueError, OSError) as error:
        print(f"{Path(sys.argv[0]).name}: error: {error}", file=sys.stderr)
        return 1
    report(values)
    return 0
