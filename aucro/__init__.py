"""Waveform measurements and bench harness of the AUCRO eight-phase ring oscillator."""

from .errors import MeasurementError

__all__ = ["MeasurementError"]
