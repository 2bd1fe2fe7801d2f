# =============================================================================
# errors.py
# Exceptions raised by the locking measurement
# =============================================================================


class KlokvierError(Exception):
    """Base of every error that stops a measurement."""


class WaveformError(KlokvierError):
    """A waveform file is missing, empty or cannot be parsed."""


class MeasurementError(KlokvierError):
    """A waveform holds too few crossings to measure."""


class NotLockedError(MeasurementError):
    """A run is not locked over its last window."""


class FitError(KlokvierError):
    """Adler fit points are too few or ill-conditioned."""
