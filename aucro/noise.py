"""Phase-noise figures of the impulse-sensitivity estimate, not a periodic-noise analysis."""

import math
import re

import numpy as np

from .edges import rising_edges
from .errors import MeasurementError


def phase_shift(time_ref, ref, time_pert, pert, threshold, after, count=4):
    """Phase shift (rad) of a perturbed run against its reference run.

    Part of the impulse-sensitivity estimate. The first count rising edges of
    the reference output after time after (s) are matched to the nearest
    rising edges of the perturbed output, and
    dphi = 2 pi mean(t_ref - t_pert) / T, with T the mean reference period
    over those edges. dphi is positive when the perturbed edges come early.
    threshold is in V, times in s.
    """
    if count < 2:
        raise ValueError("count must be at least 2")
    ref_edges = _edges(time_ref, ref, threshold, "reference")
    pert_edges = _edges(time_pert, pert, threshold, "perturbed run")

    ref_edges = ref_edges[ref_edges >= after][:count]
    if len(ref_edges) < count:
        raise MeasurementError(
            f"reference has {len(ref_edges)} rising edges after {after * 1e9:.3f} ns, {count} needed"
        )
    period = (ref_edges[-1] - ref_edges[0]) / (count - 1)

    nearest = np.clip(np.searchsorted(pert_edges, ref_edges), 1, len(pert_edges) - 1)
    nearest -= (ref_edges - pert_edges[nearest - 1]) < (pert_edges[nearest] - ref_edges)
    lead = ref_edges - pert_edges[nearest]
    if np.any(np.abs(lead) >= period / 2) or len(set(nearest)) != count:
        raise MeasurementError(
            "perturbed edges are half a period or more from the reference edges, "
            "the shift cannot be matched"
        )
    return float(2 * math.pi * np.mean(lead) / period)


def mean_phase_shift(time_ref, refs, time_pert, perts, threshold, after, count=4):
    """phase_shift averaged over several outputs of one pair of runs (rad).

    refs and perts hold the same outputs in the same order. The mean over
    outputs that lie at different points of the cycle removes most of the
    spacing error that an injection leaves while it decays.
    """
    if len(refs) == 0 or len(refs) != len(perts):
        raise ValueError("refs and perts must hold the same outputs, at least one")
    return float(np.mean([phase_shift(time_ref, ref, time_pert, pert, threshold, after, count)
                          for ref, pert in zip(refs, perts)]))


def injected_charge(time, current):
    """Charge (C) of a current pulse (A) sampled at the accepted time points (s).

    The trapezoidal sum over the simulator's own points is the charge that a
    trapezoidal integration delivered, also where the points missed the corners
    of the pulse.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasurementError("injection current: time and current must be of one length, two or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("injection current: values must be finite")
    return float(np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2))


def history_step(time_ref, ref, time_run, run, before):
    """Largest difference (V) between a run and its reference before time before (s).

    Every injection run repeats the reference run from the same start, so the
    two must agree until the pulse begins. ref and run map waveform names to
    values. Each waveform of run is interpolated onto the reference's time
    points that lie before before, and the largest difference is returned.
    """
    time_ref = np.asarray(time_ref, dtype=float)
    time_run = np.asarray(time_run, dtype=float)
    missing = [name for name in ref if name not in run]
    if not ref or missing:
        raise MeasurementError(f"history: run lacks {', '.join(missing) or 'every waveform'}")
    points = time_ref < before
    if np.count_nonzero(points) < 2 or time_run.size < 2:
        raise MeasurementError(f"history: fewer than two points before {before * 1e9:.3f} ns")
    if time_run[0] > time_ref[0] or time_run[-1] < time_ref[points][-1]:
        raise MeasurementError("history: the run does not span the reference before the pulse")
    steps = []
    for name, values in ref.items():
        values = np.asarray(values, dtype=float)[points]
        other = np.interp(time_ref[points], time_run, np.asarray(run[name], dtype=float))
        if not (np.all(np.isfinite(values)) and np.all(np.isfinite(other))):
            raise MeasurementError(f"history: {name} is not finite")
        steps.append(float(np.max(np.abs(other - values))))
    return max(steps)


def contributor_label(source):
    """Short name of a noise source: the instance in the IP and its device.

    m.xdut.xcore.xmns0.msky130_fd_pr__nfet_01v8 gives xcore_xmns0, and the
    two model resistors of r.xdut.xbias.xrf0.x0.rbody give xbias_xrf0. A
    source of the bench itself keeps its name (rref).
    """
    tokens = source.lower().split(".")
    if len(tokens) < 2:
        return source.lower()
    path = tokens[1:]
    if path[0] == "xdut":
        path = path[1:]
    return "_".join(path[:2]) if path else source.lower()


def contributors(sources, count=5):
    """The count largest noise contributors, grouped by contributor_label.

    sources is what noise_sources returns. Returns a list of
    (label, flicker share, other share), shares of the total in percent,
    largest first. The other share is the thermal part (channel, gate and
    terminal resistances).
    """
    total = sum(psd for psd, _ in sources.values())
    if not sources or not total > 0:
        raise MeasurementError("noise contributors: the spectrum holds no noise")
    grouped = {}
    for name, (psd, flicker) in sources.items():
        label = contributor_label(name)
        psd_sum, flicker_sum = grouped.get(label, (0.0, 0.0))
        grouped[label] = (psd_sum + psd, flicker_sum + flicker)
    ranked = sorted(grouped.items(), key=lambda item: item[1][0], reverse=True)[:count]
    return [(label, 100 * flicker / total, 100 * (psd - flicker) / total) for label, (psd, flicker) in ranked]


def phase_per_charge(dphi, charge):
    """Impulse sensitivity dphi/dq in rad/C from a shift dphi (rad) and injected charge (C)."""
    charge = float(charge)
    if charge == 0 or not math.isfinite(charge):
        raise ValueError(f"charge must be finite and non-zero, got {charge}")
    return float(dphi) / charge


def ring_term_dbc(dphi_dq, current_psd, offset_hz=1e6, stages=8):
    """Ring term of the impulse-sensitivity estimate in dBc/Hz.

    L_ring = 10 log10(stages S_i mean(dphi_dq^2) / (2 (2 pi fm)^2)), with
    dphi_dq the sensitivities in rad/C at the injection instants,
    current_psd S_i the noise current of one starved stage in A^2/Hz and
    offset_hz fm the offset frequency in Hz.
    """
    dphi_dq = np.atleast_1d(np.asarray(dphi_dq, dtype=float))
    if dphi_dq.size == 0 or not np.all(np.isfinite(dphi_dq)):
        raise ValueError("dphi_dq must hold finite sensitivities")
    _positive(current_psd=current_psd, offset_hz=offset_hz, stages=stages)
    power = stages * current_psd * np.mean(dphi_dq ** 2) / (2 * (2 * math.pi * offset_hz) ** 2)
    if power <= 0:
        raise ValueError("dphi_dq is zero at every instant")
    return 10 * math.log10(power)


def pushing_gain(f_low, f_high, epsilon):
    """Pushing gain d ln f / d ln I from runs at I (1 - epsilon) and I (1 + epsilon).

    f_low and f_high are the frequencies of those runs in any one unit.
    """
    _positive(f_low=f_low, f_high=f_high)
    if not 0 < epsilon < 1:
        raise ValueError("epsilon must lie between 0 and 1")
    return math.log(f_high / f_low) / math.log((1 + epsilon) / (1 - epsilon))


def shared_term_dbc(f0_hz, offset_hz, gain, current_psd, current):
    """Shared-current term of the impulse-sensitivity estimate in dBc/Hz.

    L_shared = 10 log10((f0/fm)^2 gain^2 (S_I / I^2) / 2), with f0_hz the
    carrier and offset_hz fm in Hz, gain the pushing gain d ln f / d ln I,
    current_psd S_I in A^2/Hz and current I in A.
    """
    _positive(f0_hz=f0_hz, offset_hz=offset_hz, current_psd=current_psd, current=current)
    if gain == 0 or not math.isfinite(gain):
        raise ValueError(f"gain must be finite and non-zero, got {gain}")
    return 10 * math.log10((f0_hz / offset_hz) ** 2 * gain ** 2 * (current_psd / current ** 2) / 2)


def total_dbc(*terms_dbc):
    """Power sum in dBc/Hz of the given terms in dBc/Hz."""
    if not terms_dbc:
        raise ValueError("at least one term is needed")
    if not all(math.isfinite(term) for term in terms_dbc):
        raise ValueError("every term must be finite")
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms_dbc))


def read_noise_raw(path):
    """Vectors of an ngspice ASCII rawfile of noise spectra, as name -> array.

    Contributions are densities (V/sqrt(Hz) or A/sqrt(Hz)) as ngspice writes
    them, one value per frequency point.
    """
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    header = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            header[line] = number
        elif ":" in line and "Values:" not in header:
            key, _, value = line.partition(":")
            header.setdefault(key.strip(), value.strip())
    if "Values:" not in header or "Variables:" not in header:
        raise MeasurementError(f"{path}: not an ASCII rawfile")
    if "Noise Spectral Density" not in header.get("Plotname", ""):
        raise MeasurementError(f"{path}: plot is '{header.get('Plotname', '')}', not a noise spectrum")
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count") from None

    names = [line.split()[1] for line in lines[header["Variables:"] + 1:header["Values:"]]]
    if len(names) != variables or points < 1:
        raise MeasurementError(f"{path}: {len(names)} variables listed, {variables} announced")
    tokens = " ".join(lines[header["Values:"] + 1:]).split()
    if len(tokens) != points * (variables + 1):
        raise MeasurementError(f"{path}: {len(tokens)} values, {points * (variables + 1)} expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, variables + 1)[:, 1:]
    except ValueError:
        raise MeasurementError(f"{path}: unreadable values") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def noise_sources(vectors, point=0):
    """Noise sources of an ngspice noise spectrum and their 1/f parts.

    vectors is what read_noise_raw returns for an analysis with
    pts_per_summary set. Returns source -> (psd, flicker_psd) in squared units
    per Hz at the given point. Sources are named as ngspice names devices, by
    the element letter and the instance path (m.xdut.xcore.xmni0.msky130_fd_pr__nfet_01v8)
    or, at the top level, by the name alone (rref).
    """
    outputs = {name[len("onoise") + 1:]: values for name, values in vectors.items()
               if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    parts = {}
    for name in outputs:
        for cut in (name.rfind("."), name.rfind("_")):
            if cut > 0 and name[:cut] in outputs:
                parts.setdefault(name[:cut], []).append(name)
                break
        else:
            parts.setdefault(name, [])
    sources = {}
    for name, components in parts.items():
        if name not in outputs:
            continue
        flicker = sum(float(outputs[part][point]) ** 2 for part in components if part.endswith("1overf"))
        sources[name] = (float(outputs[name][point]) ** 2, flicker)
    return sources


def channel_devices(netlist, subckt, node, rails=("vdd", "vss")):
    """Devices of subckt whose channels reach node, directly or through inner nets.

    netlist is SPICE text with MOS devices as kit subcircuit calls or M lines
    (name drain gate source bulk model ...). The search stops at the rails, so
    for a ring node it gives the stages that drive it with their starving and
    switch devices. Names are returned as written.
    """
    lines = re.sub(r"\n\s*\+", " ", netlist).splitlines()
    node, rails = node.lower(), {rail.lower() for rail in rails}
    inside = False
    channels = []
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == subckt.lower()
        elif word == ".ends":
            inside = False
        elif inside and word[0] in "xm" and len(tokens) > 5 and "fet" in tokens[5].lower():
            channels.append((tokens[0], tokens[1].lower(), tokens[3].lower()))
    if not channels:
        raise MeasurementError(f"no MOS device found in subckt {subckt}")

    reached, frontier, devices = {node}, [node], []
    while frontier:
        net = frontier.pop()
        for name, drain, source in channels:
            if net in (drain, source) and name not in devices:
                devices.append(name)
                for other in (drain, source):
                    if other not in reached and other not in rails:
                        reached.add(other)
                        frontier.append(other)
    if not devices:
        raise MeasurementError(f"no channel of subckt {subckt} reaches {node}")
    return devices


def _edges(time, values, threshold, label):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{label}: time and values must be finite and of one length")
    edges = rising_edges(time, values, threshold)
    if len(edges) < 2:
        raise MeasurementError(f"{label}: fewer than two rising edges")
    return edges


def _positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value}")


def modulation_depth(edges, frequency_hz, start):
    """Fractional frequency modulation at frequency_hz from rising-edge times (s).

    The frequency of every period after start (s) is fitted by least squares
    with a mean, a linear drift and a sine and cosine at frequency_hz. Returns
    (amplitude / mean, mean) with the mean in Hz.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("modulation: fewer than three increasing edges after the start")
    if not frequency_hz > 0:
        raise ValueError(f"frequency_hz must be positive, got {frequency_hz}")
    periods = np.diff(edges)
    middles = (edges[1:] + edges[:-1]) / 2
    if middles[-1] - middles[0] < 2 / frequency_hz:
        raise MeasurementError("modulation: the edges span fewer than two modulation periods")
    angle = 2 * math.pi * frequency_hz * middles
    basis = np.column_stack([np.ones_like(middles), middles - middles[0], np.sin(angle), np.cos(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, 1 / periods, rcond=None)
    mean = float(coefficients[0] + coefficients[1] * (middles[-1] - middles[0]) / 2)
    return float(math.hypot(coefficients[2], coefficients[3]) / mean), mean
