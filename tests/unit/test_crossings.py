# =============================================================================
# test_crossings.py
# Level crossings of sines and squares
# =============================================================================

import numpy as np
import pytest

from klokvier import crossings_at, rising_crossings
from synthetic import time_grid

FREQUENCY = 3.2e9
OFFSET = 0.1e-9


def trapezoid(time, rising, falling, ramp, low=0.0, high=1.8):
    """Square wave with linear ramps centred on the given edge times."""
    value = np.full_like(time, low)
    for start, stop in zip(rising, falling):
        up = np.clip((time - start) / ramp + 0.5, 0, 1)
        down = np.clip((time - stop) / ramp + 0.5, 0, 1)
        value += (high - low) * (up - down)
    return value


# --- Sine --------------------------------------------------------------------


def test_sine_rising_and_falling():
    time = time_grid(5e-9)
    signal = 0.2 * np.sin(2 * np.pi * FREQUENCY * (time - OFFSET))

    rising = rising_crossings(time, signal)
    falling = crossings_at(time, signal, 0.0, "falling")

    period = 1 / FREQUENCY
    expected_rising = OFFSET + period * np.arange(16)
    expected_rising = expected_rising[(expected_rising > time[0]) & (expected_rising < time[-1])]
    expected_falling = expected_rising + period / 2
    expected_falling = expected_falling[expected_falling < time[-1]]

    assert rising.size == expected_rising.size
    assert falling.size == expected_falling.size
    np.testing.assert_allclose(rising, expected_rising, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falling, expected_falling, rtol=0, atol=1e-15)


def test_sine_at_offset_level():
    time = time_grid(2e-9)
    signal = np.sin(2 * np.pi * FREQUENCY * time)

    rising = crossings_at(time, signal, 0.5, "rising")
    falling = crossings_at(time, signal, 0.5, "falling")

    period = 1 / FREQUENCY
    np.testing.assert_allclose(rising[0], period / 12, atol=5e-15)
    np.testing.assert_allclose(falling[0], 5 * period / 12, atol=5e-15)


# --- Square ------------------------------------------------------------------


def test_square_with_known_edges():
    time = time_grid(6e-9, seed=3)
    rising = 0.3e-9 + 1.25e-9 * np.arange(4)
    falling = rising + 0.5e-9
    signal = trapezoid(time, rising, falling, 30e-12)

    np.testing.assert_allclose(crossings_at(time, signal, 0.9, "rising"), rising, rtol=0, atol=1e-16)
    np.testing.assert_allclose(crossings_at(time, signal, 0.9, "falling"), falling, rtol=0, atol=1e-16)

    # A level below the middle moves rising edges earlier and falling edges later
    early = crossings_at(time, signal, 0.45, "rising")
    late = crossings_at(time, signal, 0.45, "falling")
    np.testing.assert_allclose(early, rising - 7.5e-12, rtol=0, atol=1e-16)
    np.testing.assert_allclose(late, falling + 7.5e-12, rtol=0, atol=1e-16)


def test_sample_exactly_at_level_counts_once():
    time = np.arange(9) * 1e-12
    signal = np.array([-1.0, -0.5, 0.0, 0.5, 1.0, 0.5, 0.0, -0.5, -1.0])
    np.testing.assert_allclose(rising_crossings(time, signal), [2e-12])
    np.testing.assert_allclose(crossings_at(time, signal, 0.0, "falling"), [6e-12])


# --- Hysteresis --------------------------------------------------------------


def test_hysteresis_rejects_wiggles():
    time = np.linspace(0, 4e-9, 40001)
    signal = np.sin(2 * np.pi * 1e9 * time) + 0.05 * np.cos(2 * np.pi * 97e9 * time)

    assert rising_crossings(time, signal).size > 4
    clean = rising_crossings(time, signal, hysteresis=0.1)
    assert clean.size == 3
    np.testing.assert_allclose(clean, [1e-9, 2e-9, 3e-9], atol=1e-11)


def test_noise_without_swing_has_no_crossing():
    time = np.linspace(0, 4e-9, 4001)
    noise = 1e-6 * np.random.default_rng(5).standard_normal(time.size)
    assert rising_crossings(time, noise).size > 100
    assert rising_crossings(time, noise, hysteresis=0.1).size == 0


def test_bad_arguments():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        crossings_at(time, time, 0.5, "up")
    with pytest.raises(ValueError):
        crossings_at(time, time[:-1], 0.5)
    with pytest.raises(ValueError):
        crossings_at(time, time, 0.5, hysteresis=-0.1)
