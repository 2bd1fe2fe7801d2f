# =============================================================================
# __init__.py
# Injection-locking measurement from ngspice waveforms
# =============================================================================

from .adler import AdlerFit, centre_shift_pct, fit_three_point, fit_two_point, width_ratio
from .crossings import crossings_at, rising_crossings
from .errors import FitError, KlokvierError, MeasurementError, NotLockedError, WaveformError
from .lock import (
    LockReport,
    duty_cycle,
    free_running_frequency,
    lock_report,
    mean_frequency,
    mean_phase,
    phase_series,
    wrap_phase,
)
from .model_table import (
    FrequencyLaw,
    ModelTableError,
    frequency_law,
    parameter_table,
    printed_vector,
    read_parameters,
    step_extremes,
    write_parameters,
)
from .plot import plot
from .temperature import TemperatureError, checked_temperature, read_temperature
from .timing import CLK_EDGE, LockTime, buffer_delay, lock_time
from .waveforms import Waveforms, read_waveforms

__all__ = [
    "AdlerFit",
    "CLK_EDGE",
    "FitError",
    "FrequencyLaw",
    "KlokvierError",
    "LockReport",
    "LockTime",
    "MeasurementError",
    "ModelTableError",
    "NotLockedError",
    "TemperatureError",
    "WaveformError",
    "Waveforms",
    "buffer_delay",
    "centre_shift_pct",
    "checked_temperature",
    "crossings_at",
    "duty_cycle",
    "fit_three_point",
    "fit_two_point",
    "free_running_frequency",
    "frequency_law",
    "lock_report",
    "lock_time",
    "mean_frequency",
    "mean_phase",
    "parameter_table",
    "phase_series",
    "plot",
    "printed_vector",
    "read_parameters",
    "read_temperature",
    "read_waveforms",
    "rising_crossings",
    "step_extremes",
    "width_ratio",
    "wrap_phase",
    "write_parameters",
]
