# =============================================================================
# test_timing.py
# Buffer delay and lock time on runs of known answer
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

import synthetic
from klokvier import (
    CLK_EDGE,
    MeasurementError,
    NotLockedError,
    WaveformError,
    buffer_delay,
    lock_time,
    read_waveforms,
)
from synthetic import FIN, VDD

CASES = Path(__file__).resolve().parent.parent / "cases"
PERIOD = 4 / FIN
PHASE = 37.0
FREE_RATE = 360 * FIN * 0.03          # deg/s of a ring 3% off f_in/4


def waves(**options):
    return synthetic.waves(synthetic.run(**options))


def crossing(index, phase=PHASE):
    """Ring rising crossing index of a run locked at a constant phase."""
    return (4 * index + phase / 360) / FIN


def free_then_locked(lock_s, sign=1):
    """Free-running 3% off f_in/4 until lock_s, locked at PHASE after it."""
    return lambda time: PHASE + sign * FREE_RATE * np.clip(lock_s - time, 0, None)


def settling(edge_s, start_deg, tau_s):
    """Free-running until edge_s, then an exponential settle from start_deg off."""

    def trajectory(time):
        after = np.clip(time - edge_s, 0, None)
        return PHASE + start_deg * np.exp(-after / tau_s) + FREE_RATE * np.clip(edge_s - time, 0, None)

    return trajectory


def steps(*jumps):
    """Locked at PHASE with phase steps (time, size_deg), each 0.2 ns long.

    A window that starts within a step is locked once less than 10 degrees
    of the step are left, so the lock instant lies between the start of the
    last large step and the first crossing after its end.
    """

    def trajectory(time):
        phase = np.full_like(time, PHASE)
        for start, size in jumps:
            phase += size * np.clip((time - start) / 0.2e-9, 0, 1)
        return phase

    return trajectory


# --- Buffer delay ------------------------------------------------------------


def test_klokvier_sense():
    assert CLK_EDGE == "falling"


@pytest.mark.parametrize(
    "delay, inverting, falling, rising",
    [
        (790e-12, True, 790e-12, 165e-12),
        (790e-12, False, 165e-12, 790e-12),
        (200e-12, True, 200e-12, 825e-12),
        (200e-12, False, 825e-12, 200e-12),
    ],
)
def test_buffer_delay_both_senses(delay, inverting, falling, rising):
    # Past half a period the other sense comes first, and must not be taken
    run = waves(delay=delay, inverting=inverting)
    assert buffer_delay(run, VDD, "falling") == pytest.approx(falling, abs=0.5e-12)
    assert buffer_delay(run, VDD, "rising") == pytest.approx(rising, abs=0.5e-12)


def test_buffer_delay_at_a_low_supply():
    run = waves(delay=480e-12, inverting=True, vdd=1.62)
    assert buffer_delay(run, 1.62, CLK_EDGE) == pytest.approx(480e-12, abs=0.5e-12)


def test_buffer_delay_whole_window():
    # The last crossing has no falling edge after it within the run
    run = waves(delay=1.1e-9, inverting=True, duration=44.5e-9)
    assert buffer_delay(run, VDD, "falling") == pytest.approx(1.1e-9, abs=0.5e-12)
    with pytest.raises(MeasurementError, match="cycles followed by clk"):
        buffer_delay(run, VDD, "falling", cycles=40)


def test_buffer_delay_clock_at_half_rate():
    with pytest.raises(MeasurementError, match="edges against"):
        buffer_delay(waves(clk_ratio=8.0), VDD, "falling")


def test_buffer_delay_clock_at_double_rate():
    with pytest.raises(MeasurementError, match="edges against"):
        buffer_delay(waves(clk_ratio=2.0), VDD, "falling")


@pytest.mark.parametrize("column", ["clk", "ring"])
def test_buffer_delay_flat_column(column):
    columns = synthetic.run(delay=790e-12, inverting=True)
    columns[column] = np.full_like(columns["time"], VDD / 2 if column == "clk" else 0.0)
    with pytest.raises(MeasurementError):
        buffer_delay(synthetic.waves(columns), VDD, "falling")


def test_buffer_delay_garbled():
    columns = synthetic.run(delay=790e-12, inverting=True)
    columns["clk"][-500] = np.nan
    with pytest.raises(WaveformError, match="non-finite"):
        buffer_delay(synthetic.waves(columns), VDD, "falling")

    columns = synthetic.run()
    columns["ring"] = columns["ring"][:-1]
    with pytest.raises(WaveformError, match="samples"):
        buffer_delay(synthetic.waves(columns), VDD, "falling")


def test_buffer_delay_bad_arguments():
    run = waves()
    with pytest.raises(ValueError):
        buffer_delay(run, VDD, "either")
    with pytest.raises(ValueError):
        buffer_delay(run, 0.0, "falling")
    with pytest.raises(WaveformError, match="no column 'out'"):
        buffer_delay(run, VDD, "falling", clk="out")


def test_buffer_delay_bad_files():
    with pytest.raises(MeasurementError):
        buffer_delay(read_waveforms(CASES / "no_crossings.txt"), VDD, "falling")
    with pytest.raises(WaveformError, match="no column 'clk'"):
        buffer_delay(read_waveforms(CASES / "missing_column.txt"), VDD, "falling")


# --- Lock time ---------------------------------------------------------------


def test_locked_before_the_edge():
    # The first window after the edge starts at the first crossing after it
    result = lock_time(waves(), FIN, 10e-9)
    assert result.instant_s == pytest.approx(crossing(8), abs=1e-13)
    assert result.time_s == pytest.approx(crossing(8) - 10e-9, abs=1e-13)
    assert result.phase_deg == pytest.approx(PHASE, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_at_a_known_instant(sign):
    # Free-running until midway between crossings 32 and 33, locked after
    lock_s = crossing(32) + PERIOD / 2
    result = lock_time(waves(duration=100e-9, phase_deg=free_then_locked(lock_s, sign)), FIN, 10e-9)
    assert result.instant_s == pytest.approx(crossing(33), abs=1e-13)
    assert result.time_s == pytest.approx(crossing(33) - 10e-9, abs=1e-13)


@pytest.mark.parametrize("start, tau", [(120.0, 4e-9), (-150.0, 2e-9), (60.0, 8e-9)])
def test_lock_after_an_exponential_settle(start, tau):
    # A window is locked once the phase left to settle is under 10 degrees
    edge = 12e-9
    window = 32 * PERIOD
    expected = tau * np.log(abs(start) * (1 - np.exp(-window / tau)) / 10.0)
    result = lock_time(waves(duration=110e-9, phase_deg=settling(edge, start, tau)), FIN, edge)
    assert expected <= result.time_s <= expected + PERIOD


def test_lock_lost_and_regained():
    # Locked from the edge, then one step: the earlier locked windows do not count
    result = lock_time(waves(duration=110e-9, phase_deg=steps((50e-9, 90.0))), FIN, 5e-9)
    assert 50e-9 <= result.instant_s <= 50.2e-9 + PERIOD


@pytest.mark.parametrize("first, second", [(40.0, 200.0), (200.0, 40.0), (-40.0, 15.0), (15.0, -40.0)])
def test_lock_follows_the_last_disturbance(first, second):
    # Windows between the two steps are locked too
    result = lock_time(waves(duration=130e-9, phase_deg=steps((30e-9, first), (80e-9, second))), FIN, 5e-9)
    assert 80e-9 <= result.instant_s <= 80.2e-9 + PERIOD


@pytest.mark.parametrize("size", [6.0, -6.0])
def test_small_step_keeps_lock(size):
    result = lock_time(waves(duration=130e-9, phase_deg=steps((30e-9, 90.0), (80e-9, size))), FIN, 5e-9)
    assert 30e-9 <= result.instant_s <= 30.2e-9 + PERIOD


@pytest.mark.parametrize("size", [14.0, -14.0])
def test_step_over_the_limit_restarts_lock(size):
    result = lock_time(waves(duration=130e-9, phase_deg=steps((30e-9, 90.0), (80e-9, size))), FIN, 5e-9)
    assert 80e-9 <= result.instant_s <= 80.2e-9 + PERIOD


# --- Not locked --------------------------------------------------------------


@pytest.mark.parametrize("ratio", [4.1, 3.9])
def test_never_locks(ratio):
    with pytest.raises(NotLockedError, match="not locked"):
        lock_time(waves(ratio=ratio), FIN, 5e-9)


@pytest.mark.parametrize("ratio", [3.0, 5.0])
def test_other_whole_ratio_never_locks(ratio):
    # A whole number of input periods a cycle keeps the phase still, so only the frequency tells
    with pytest.raises(NotLockedError, match=r"[-+]\d+\.\d+% off"):
        lock_time(waves(ratio=ratio), FIN, 5e-9)


def test_lock_too_late_for_a_window():
    # Locked for the last 20 ns only, less than one window
    with pytest.raises(NotLockedError):
        lock_time(waves(duration=80e-9, phase_deg=free_then_locked(60e-9)), FIN, 5e-9)


def test_lock_lost_at_the_end():
    def leaving(time):
        return PHASE + 40.0 * np.clip(time - 60e-9, 0, None) / 20e-9

    with pytest.raises(NotLockedError):
        lock_time(waves(duration=80e-9, phase_deg=leaving), FIN, 5e-9)


def test_too_few_cycles_after_the_edge():
    with pytest.raises(MeasurementError, match="cycles after the edge") as caught:
        lock_time(waves(duration=60e-9), FIN, 25e-9)
    assert not isinstance(caught.value, NotLockedError)


# --- Bad input ---------------------------------------------------------------


@pytest.mark.parametrize("edge", [-1e-9, 70e-9])
def test_edge_outside_the_run(edge):
    with pytest.raises(MeasurementError, match="outside the input"):
        lock_time(waves(), FIN, edge)


def test_wrong_input_frequency():
    with pytest.raises(MeasurementError, match="not at the given"):
        lock_time(waves(), 3.1e9, 5e-9)


@pytest.mark.parametrize("column", ["vin", "ring"])
def test_flat_column(column):
    columns = synthetic.run()
    columns[column] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        lock_time(synthetic.waves(columns), FIN, 5e-9)


def test_garbled_columns():
    columns = synthetic.run()
    columns["ring"][-300] = np.inf
    with pytest.raises(WaveformError, match="non-finite value in column ring"):
        lock_time(synthetic.waves(columns), FIN, 5e-9)

    columns = synthetic.run()
    columns["time"] = columns["time"][::-1].copy()
    with pytest.raises(WaveformError, match="never decrease"):
        lock_time(synthetic.waves(columns), FIN, 5e-9)


def test_bad_arguments():
    run = waves()
    with pytest.raises(ValueError):
        lock_time(run, 0.0, 5e-9)
    with pytest.raises(ValueError):
        lock_time(run, FIN, np.nan)
    with pytest.raises(WaveformError, match="no column 's0'"):
        lock_time(run, FIN, 5e-9, ring="s0")
    with pytest.raises(MeasurementError):
        lock_time(read_waveforms(CASES / "no_crossings.txt"), FIN, 0.0)
