"""Waveform measurements for the AUCRO eight-phase ring oscillator."""

from .errors import MeasurementError

__all__ = ["MeasurementError"]
