# =============================================================================
# adler.py
# Adler phase-frequency fits of locked points
# =============================================================================

from dataclasses import dataclass

import numpy as np

from .errors import FitError
from .lock import DIVISION, wrap_phase

# A larger condition number means the points sit too close in phase to be told
# apart. At 1e3 two points must differ by about 0.11 deg, below the phase
# resolution, and three points spread evenly by about 5.5 deg.
CONDITION_LIMIT = 1e3


@dataclass(frozen=True)
class AdlerFit:
    """f_in/4 = centre + a sin(phi) + b cos(phi), in output frequency.

    Equivalently f_in/4 - centre = amplitude * sin(phi - alpha), with
    amplitude = E k.
    """

    centre_hz: float
    a_hz: float
    b_hz: float
    points: int
    centre_fitted: bool

    @property
    def amplitude_hz(self):
        return float(np.hypot(self.a_hz, self.b_hz))

    @property
    def alpha_deg(self):
        return wrap_phase(np.degrees(np.arctan2(-self.b_hz, self.a_hz)))

    @property
    def halfwidth_pct(self):
        return 100.0 * self.amplitude_hz / self.centre_hz

    @property
    def edge_low_hz(self):
        return DIVISION * (self.centre_hz - self.amplitude_hz)

    @property
    def edge_high_hz(self):
        return DIVISION * (self.centre_hz + self.amplitude_hz)


# --- Fits --------------------------------------------------------------------


def fit_two_point(f0, points):
    """Fit a and b with the centre held at the free-running f0.

    points holds (f_in, phase_deg) pairs, at least two. More than two are
    fitted by least squares.
    """
    f0 = _frequency(f0, "f0")
    fin, phase = _points(points, 2)
    design = np.column_stack([np.sin(phase), np.cos(phase)])
    a, b = _solve(design, fin / DIVISION - f0)
    return AdlerFit(centre_hz=f0, a_hz=a, b_hz=b, points=len(fin), centre_fitted=False)


def fit_three_point(points):
    """Fit the centre, a and b from at least three locked points.

    Three points are solved exactly and more by least squares.
    """
    fin, phase = _points(points, 3)
    design = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    centre, a, b = _solve(design, fin / DIVISION)
    if not centre > 0:
        raise FitError(f"fitted centre {centre / 1e6:.4f} MHz is not positive")
    return AdlerFit(centre_hz=centre, a_hz=a, b_hz=b, points=len(fin), centre_fitted=True)


# --- Comparisons between amplitudes ------------------------------------------


def centre_shift_pct(low_amplitude, high_amplitude):
    """Signed centre shift of the low-amplitude fit against the high one."""
    return 100.0 * (low_amplitude.centre_hz - high_amplitude.centre_hz) / high_amplitude.centre_hz


def width_ratio(low_amplitude, high_amplitude):
    """Lock width at the low amplitude over the width at the high one."""
    return low_amplitude.amplitude_hz / high_amplitude.amplitude_hz


# --- Checks ------------------------------------------------------------------


def _frequency(value, name):
    value = float(value)
    if not (np.isfinite(value) and value > 0):
        raise FitError(f"{name} must be a positive finite frequency, not {value}")
    return value


def _points(points, needed):
    try:
        table = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise FitError("points must be (f_in, phase_deg) pairs") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise FitError("points must be (f_in, phase_deg) pairs")
    if table.shape[0] < needed:
        raise FitError(f"{table.shape[0]} points given, at least {needed} needed")
    if not np.isfinite(table).all():
        raise FitError("points must be finite")
    if not (table[:, 0] > 0).all():
        raise FitError("input frequencies must be positive")
    return table[:, 0], np.radians(table[:, 1])


def _solve(design, target):
    condition = np.linalg.cond(design)
    if not condition < CONDITION_LIMIT:
        raise FitError(f"points are ill-conditioned (condition number {condition:.3g}), spread them in phase")
    solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < design.shape[1]:
        raise FitError("points are singular, spread them in phase")
    return (float(value) for value in solution)
