# =============================================================================
# timing.py
# Output buffer delay and lock time after a mode switch
# =============================================================================

from dataclasses import dataclass

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from .crossings import EDGES, crossings_at, rising_crossings
from .errors import MeasurementError, NotLockedError, WaveformError
from .lock import (
    CLK_HYSTERESIS,
    DIVISION,
    FREQUENCY_TOLERANCE,
    PHASE_LIMIT_DEG,
    RING_HYSTERESIS,
    VIN_HYSTERESIS,
    WINDOW_CYCLES,
    mean_frequency,
    mean_phase,
    phase_series,
)

# The output buffer has five inverting stages from op0 to clk_out, so a rising
# crossing of the stage-0 differential gives a falling edge at clk_out.
CLK_EDGE = "falling"

# --- Buffer delay ------------------------------------------------------------


def buffer_delay(waves, vdd, edge, ring="ring", clk="clk", cycles=WINDOW_CYCLES):
    """Mean delay from each ring rising crossing of the lock window to the next clk edge of one sense.

    edge is the sense of the clk edge ("rising" or "falling"), judged at
    vdd/2. The lock window is the last cycles + 1 rising zero crossings of
    the ring that a clk edge of that sense follows within the run. Each of
    them must be followed by an edge of its own, with no other edge of that
    sense between, so a clk that misses or adds edges is an error. A delay
    of more than one output period cannot be told from a shorter one.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be a positive voltage")
    time = _time(waves)

    outputs = rising_crossings(time, _column(waves, ring), RING_HYSTERESIS)
    clock = crossings_at(time, _column(waves, clk), vdd / 2, edge, CLK_HYSTERESIS * vdd)
    if clock.size == 0:
        raise MeasurementError(f"{waves.path}: {clk} has no {edge} edge at {vdd / 2:g} V")

    window = outputs[outputs < clock[-1]][-(cycles + 1):]
    if window.size < cycles + 1:
        raise MeasurementError(
            f"{waves.path}: {ring} has {max(window.size - 1, 0)} cycles followed by {clk}, {cycles} needed"
        )

    # Each ring crossing takes the next clk edge, and no edge may be skipped or shared
    following = np.searchsorted(clock, window, side="right")
    if not (np.diff(following) == 1).all():
        edges = following[-1] - following[0] + 1
        raise MeasurementError(
            f"{waves.path}: {clk} has {edges} {edge} edges against {cycles + 1} ring crossings in the window"
        )
    return float(np.mean(clock[following] - window))


# --- Lock time ---------------------------------------------------------------


@dataclass(frozen=True)
class LockTime:
    """Lock of a run after injection is turned on at a known instant.

    time_s is the lock time, instant_s the start of the first window of the
    locked stretch, windows the number of windows judged after the edge and
    phase_deg the mean phase over the last window.
    """

    time_s: float
    instant_s: float
    windows: int
    phase_deg: float


def lock_time(
    waves,
    fin,
    edge_s,
    vin="vin",
    ring="ring",
    cycles=WINDOW_CYCLES,
    tolerance=FREQUENCY_TOLERANCE,
    phase_limit=PHASE_LIMIT_DEG,
):
    """Time from edge_s until the ring is locked to the end of the run.

    The ring's rising zero crossings from edge_s on, within the input's,
    are taken in order, and window k spans cycles output cycles from
    crossing k to crossing k + cycles. A window is locked by the criterion
    of lock_report: its mean frequency equals fin/4 within tolerance, and
    the unwrapped phase of phase_series moves less than phase_limit over
    its cycles + 1 crossings. The lock instant is the start of the first
    window from which every later window, to the last whole window of the
    run, is locked, and the lock time is that instant less edge_s.

    A run whose last window is not locked raises NotLockedError. One with
    fewer than cycles whole ring cycles after edge_s, an input that does not
    run at fin, and an edge outside the input raise MeasurementError.
    """
    if not (np.isfinite(fin) and fin > 0):
        raise ValueError("fin must be a positive frequency")
    if not np.isfinite(edge_s):
        raise ValueError("edge_s must be a finite time")
    time = _time(waves)
    target = fin / DIVISION

    # Input
    inputs = rising_crossings(time, _column(waves, vin), VIN_HYSTERESIS)
    if inputs.size < 2:
        raise MeasurementError(f"{waves.path}: {vin} has fewer than two rising zero crossings")
    input_hz = mean_frequency(inputs)
    if abs(input_hz / fin - 1) > tolerance:
        raise MeasurementError(
            f"{waves.path}: {vin} runs at {input_hz / 1e9:.6f} GHz, not at the given {fin / 1e9:.6f} GHz"
        )
    if not inputs[0] <= edge_s < inputs[-1]:
        raise MeasurementError(
            f"{waves.path}: the edge at {edge_s * 1e9:.3f} ns is outside the input, "
            f"{inputs[0] * 1e9:.3f} to {inputs[-1] * 1e9:.3f} ns"
        )

    # Ring crossings after the edge
    outputs = rising_crossings(time, _column(waves, ring), RING_HYSTERESIS)
    outputs = outputs[(outputs >= edge_s) & (outputs < inputs[-1])]
    if outputs.size < cycles + 1:
        raise MeasurementError(
            f"{waves.path}: {ring} has {max(outputs.size - 1, 0)} cycles after the edge, {cycles} needed"
        )
    _, phases = phase_series(inputs, outputs)

    # Every window
    frequency = cycles / (outputs[cycles:] - outputs[:-cycles])
    view = sliding_window_view(phases, cycles + 1)
    movement = view.max(axis=1) - view.min(axis=1)
    locked = (np.abs(frequency / target - 1) <= tolerance) & (movement < phase_limit)

    if not locked[-1]:
        raise NotLockedError(
            f"{waves.path}: not locked {(outputs[-1] - edge_s) * 1e9:.3f} ns after the edge, the last "
            f"window runs at {frequency[-1] / 1e6:.4f} MHz ({100 * (frequency[-1] / target - 1):+.4f}% off "
            f"f_in/4) and its phase moves {movement[-1]:.3f} deg"
        )
    unlocked = np.flatnonzero(~locked)
    first = unlocked[-1] + 1 if unlocked.size else 0
    return LockTime(
        time_s=float(outputs[first] - edge_s),
        instant_s=float(outputs[first]),
        windows=int(locked.size),
        phase_deg=mean_phase(phases[-(cycles + 1):]),
    )


# --- Checks ------------------------------------------------------------------


def _time(waves):
    time = np.asarray(waves.time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveformError(f"{waves.path}: time must hold at least two samples")
    if not np.isfinite(time).all() or (np.diff(time) < 0).any():
        raise WaveformError(f"{waves.path}: time must be finite and never decrease")
    return time


def _column(waves, name):
    signal = np.asarray(waves[name], dtype=float)
    if signal.shape != np.shape(waves.time):
        raise WaveformError(f"{waves.path}: column {name} has {signal.size} samples, time has {np.size(waves.time)}")
    if not np.isfinite(signal).all():
        raise WaveformError(f"{waves.path}: non-finite value in column {name}")
    return signal
