# =============================================================================
# crossings.py
# Interpolated level crossings of sampled waveforms
# =============================================================================

import numpy as np

EDGES = ("rising", "falling")


def crossings_at(time, signal, level, edge="rising", hysteresis=0.0):
    """Times at which signal crosses level on the given edge.

    An edge counts once the signal has gone from below level - hysteresis to
    above level + hysteresis (mirrored for falling), so rising and falling
    edges alternate and a ring that never started gives none. Its time is the
    linear interpolation of the last crossing of level itself before that.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    if not hysteresis >= 0:
        raise ValueError("hysteresis must not be negative")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be one-dimensional and of equal length")

    # Falling edges are rising edges of the mirrored signal
    offset = signal - level if edge == "rising" else level - signal
    if offset.size < 2:
        return np.empty(0)

    # Schmitt state, held through the dead band
    state = np.where(offset > hysteresis, 1, np.where(offset < -hysteresis, -1, 0))
    known = np.where(state != 0, np.arange(state.size), 0)
    state = state[np.maximum.accumulate(known)]
    events = np.flatnonzero((state[:-1] == -1) & (state[1:] == 1)) + 1

    # Last level crossing before each event
    upward = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    index = upward[np.searchsorted(upward, events - 1, side="right") - 1]

    low, high = offset[index], offset[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-low / (high - low))


def rising_crossings(time, signal, hysteresis=0.0):
    """Rising zero crossings of a differential signal."""
    return crossings_at(time, signal, 0.0, "rising", hysteresis)
