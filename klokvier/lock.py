# =============================================================================
# lock.py
# Phase, lock criterion, duty cycle and free-running frequency
# =============================================================================

from dataclasses import dataclass

import numpy as np

from .crossings import crossings_at, rising_crossings
from .errors import MeasurementError

# --- Criterion ---------------------------------------------------------------

WINDOW_CYCLES       = 32        # output cycles judged at the end of a run
FREQUENCY_TOLERANCE = 5e-4      # relative, against f_in/4
PHASE_LIMIT_DEG     = 10.0      # largest phase movement over the window
DIVISION            = 4

# Dead bands of the crossing detector. They are absolute so that a ring that
# never started, whose differential output is numerical noise, has no crossings.
VIN_HYSTERESIS      = 0.02      # V, input is 0.1 to 0.3 V peak at the pins
RING_HYSTERESIS     = 0.1       # V, ring swings about 1 V
CLK_HYSTERESIS      = 0.1       # fraction of vdd

# --- Phase -------------------------------------------------------------------


def wrap_phase(degrees):
    """Wrap to (-180, 180]."""
    degrees = np.asarray(degrees, dtype=float)
    wrapped = degrees - 360.0 * np.ceil((degrees - 180.0) / 360.0)
    return float(wrapped) if wrapped.ndim == 0 else wrapped


def phase_series(input_crossings, output_crossings):
    """Input phase against four times the output phase at each output crossing.

    Each output rising crossing is placed within the input period that holds
    it, from the input rising crossing before it to the one after it. Output
    crossings outside the input's first and last crossings are dropped.
    Returns the kept crossing times and the unwrapped phases in degrees.
    """
    inputs = np.asarray(input_crossings, dtype=float)
    outputs = np.asarray(output_crossings, dtype=float)
    if inputs.size < 2:
        raise MeasurementError("input has fewer than two rising crossings")

    outputs = outputs[(outputs >= inputs[0]) & (outputs < inputs[-1])]
    period = np.searchsorted(inputs, outputs, side="right") - 1
    start, stop = inputs[period], inputs[period + 1]
    phases = 360.0 * (outputs - start) / (stop - start)
    return outputs, np.unwrap(phases, period=360.0)


def mean_phase(phases):
    """Mean of an unwrapped phase sequence, wrapped to (-180, 180]."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0:
        raise MeasurementError("no phase samples")
    return wrap_phase(phases.mean())


# --- Frequency and duty cycle ------------------------------------------------


def mean_frequency(crossings):
    """Mean frequency from the first to the last of a run of crossings."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2:
        raise MeasurementError("fewer than two crossings")
    span = crossings[-1] - crossings[0]
    if span <= 0:
        raise MeasurementError("crossings span no time")
    return (crossings.size - 1) / span


def duty_cycle(rising, falling, start=-np.inf, stop=np.inf):
    """High time over period in percent, over the whole periods in [start, stop]."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    rising = rising[(rising >= start) & (rising <= stop)]

    high = []
    period = []
    for begin, end in zip(rising[:-1], rising[1:]):
        index = np.searchsorted(falling, begin, side="right")
        if index < falling.size and falling[index] < end:
            high.append(falling[index] - begin)
            period.append(end - begin)
    if not period:
        raise MeasurementError("no whole clock period for the duty cycle")
    return 100.0 * sum(high) / sum(period)


def free_running_frequency(time, signal, level, count=None, after=3e-9, hysteresis=0.0):
    """Mean frequency over rising crossings of level later than after.

    With count given, only the last count of those crossings are used, and
    fewer than count is an error.
    """
    crossings = crossings_at(time, signal, level, "rising", hysteresis)
    crossings = crossings[crossings >= after]
    if count is not None:
        if count < 2:
            raise ValueError("count must be at least 2")
        if crossings.size < count:
            raise MeasurementError(f"{crossings.size} rising crossings after {after:g} s, {count} needed")
        crossings = crossings[-count:]
    if crossings.size < 2:
        raise MeasurementError(f"{crossings.size} rising crossings after {after:g} s, at least 2 needed")
    return mean_frequency(crossings)


# --- Lock report -------------------------------------------------------------


@dataclass(frozen=True)
class LockReport:
    """Figures of one locked run over its last output cycles.

    A figure that cannot be measured is None. faults lists every reason
    the run is not locked, and is empty exactly when locked is True.
    """

    locked: bool
    cycles: int
    input_hz: float
    fout_hz: float | None
    clk_hz: float | None
    phase_deg: float | None
    phase_span_deg: float | None
    duty_pct: float | None
    faults: tuple


def lock_report(
    waves,
    fin,
    vdd,
    vin="vin",
    ring="ring",
    clk="clk",
    cycles=WINDOW_CYCLES,
    tolerance=FREQUENCY_TOLERANCE,
    phase_limit=PHASE_LIMIT_DEG,
):
    """Judge division by four over the last cycles ring periods of a run.

    The output phase is taken from the ring's stage-0 differential, because
    the output buffer's delay would add 360 * fin * td to a phase taken from
    clk_out. An input that does not run at fin, or a ring or input with no
    crossings at all, is an error rather than an unlocked run.
    """
    if not (np.isfinite(fin) and fin > 0):
        raise ValueError("fin must be a positive frequency")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be a positive voltage")
    time = waves.time
    target = fin / DIVISION

    # Input
    inputs = rising_crossings(time, waves[vin], VIN_HYSTERESIS)
    if inputs.size < 2:
        raise MeasurementError(f"{waves.path}: {vin} has fewer than two rising zero crossings")
    input_hz = mean_frequency(inputs)
    if abs(input_hz / fin - 1) > tolerance:
        raise MeasurementError(
            f"{waves.path}: {vin} runs at {input_hz / 1e9:.6f} GHz, not at the given {fin / 1e9:.6f} GHz"
        )

    # Ring window
    outputs = rising_crossings(time, waves[ring], RING_HYSTERESIS)
    if outputs.size == 0:
        raise MeasurementError(f"{waves.path}: {ring} has no rising zero crossings")
    outputs = outputs[(outputs >= inputs[0]) & (outputs < inputs[-1])]
    window = outputs[-(cycles + 1):]
    measured = max(window.size - 1, 0)

    faults = []
    if measured < cycles:
        faults.append(f"{ring} has {measured} cycles within the input, {cycles} needed")

    fout_hz = None
    if window.size >= 2:
        fout_hz = mean_frequency(window)
        if abs(fout_hz / target - 1) > tolerance:
            faults.append(f"{ring} at {fout_hz / 1e6:.4f} MHz is {100 * (fout_hz / target - 1):+.4f}% off f_in/4")

    # Phase
    phase_deg = None
    phase_span_deg = None
    if window.size >= 1:
        _, phases = phase_series(inputs, window)
        phase_deg = mean_phase(phases)
        phase_span_deg = float(np.ptp(phases))
        if not phase_span_deg < phase_limit:
            faults.append(f"phase moves {phase_span_deg:.3f} deg, limit {phase_limit:g} deg")

    # Output clock
    clk_hz = None
    duty_pct = None
    if window.size >= 2:
        level = vdd / 2
        rising = crossings_at(time, waves[clk], level, "rising", CLK_HYSTERESIS * vdd)
        falling = crossings_at(time, waves[clk], level, "falling", CLK_HYSTERESIS * vdd)
        inside = rising[(rising >= window[0]) & (rising <= window[-1])]
        if inside.size >= 2:
            clk_hz = mean_frequency(inside)
            if abs(clk_hz / target - 1) > tolerance:
                faults.append(f"{clk} at {clk_hz / 1e6:.4f} MHz is {100 * (clk_hz / target - 1):+.4f}% off f_in/4")
        else:
            faults.append(f"{clk} does not toggle within the window")
        try:
            duty_pct = duty_cycle(rising, falling, window[0], window[-1])
        except MeasurementError:
            duty_pct = None

    return LockReport(
        locked=not faults,
        cycles=measured,
        input_hz=input_hz,
        fout_hz=fout_hz,
        clk_hz=clk_hz,
        phase_deg=phase_deg,
        phase_span_deg=phase_span_deg,
        duty_pct=duty_pct,
        faults=tuple(faults),
    )
