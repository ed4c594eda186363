"""Phase-noise figures of the impulse-sensitivity estimate, not a periodic-noise analysis."""

import math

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
