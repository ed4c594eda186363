"""Error raised when a waveform or file cannot be measured."""


class MeasurementError(ValueError):
    """The input cannot be measured; the message names the vector and the reason."""
