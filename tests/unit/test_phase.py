# =============================================================================
# test_phase.py
# Input-to-output phase of synthetic locked pairs
# =============================================================================

import numpy as np
import pytest

import synthetic
from klokvier import (
    MeasurementError,
    crossings_at,
    lock_report,
    mean_phase,
    phase_series,
    rising_crossings,
    wrap_phase,
)
from synthetic import FIN, VDD


def series(columns, output="ring", level=0.0):
    inputs = rising_crossings(columns["time"], columns["vin"])
    outputs = crossings_at(columns["time"], columns[output], level, "rising")
    return phase_series(inputs, outputs)


# --- Known phase -------------------------------------------------------------


@pytest.mark.parametrize("phase", [37.0, -37.0, 123.4, -150.0])
def test_known_phase(phase):
    columns = synthetic.run(phase_deg=phase)
    _, phases = series(columns)
    assert phases.size > 40
    assert np.ptp(phases) < 0.05
    assert abs(wrap_phase(mean_phase(phases) - phase)) < 0.05
    assert abs(wrap_phase(lock_report(synthetic.waves(columns), FIN, VDD).phase_deg - phase)) < 0.05


def test_phase_resolution_at_coarse_steps():
    columns = synthetic.run(phase_deg=37.0, step=2e-12, seed=7)
    _, phases = series(columns)
    assert abs(mean_phase(phases) - 37.0) < 0.05


def test_phase_sign_follows_output_lag():
    # A ring that fires later sees more of the input period, so the phase grows
    early = lock_report(synthetic.waves(synthetic.run(phase_deg=20.0)), FIN, VDD).phase_deg
    late = lock_report(synthetic.waves(synthetic.run(phase_deg=30.0)), FIN, VDD).phase_deg
    assert late - early == pytest.approx(10.0, abs=0.05)


# --- Buffer delay ------------------------------------------------------------


@pytest.mark.parametrize("delay", [0.0, 30e-12, 110e-12])
def test_buffer_delay_stays_out_of_phase(delay):
    columns = synthetic.run(phase_deg=37.0, delay=delay)
    report = lock_report(synthetic.waves(columns), FIN, VDD)
    assert report.locked
    assert report.phase_deg == pytest.approx(37.0, abs=0.05)


@pytest.mark.parametrize("delay", [30e-12, 110e-12])
def test_delayed_column_moves_phase(delay):
    columns = synthetic.run(phase_deg=37.0, delay=delay)
    _, phases = series(columns, "clk", VDD / 2)
    shift = 360 * FIN * delay
    assert abs(wrap_phase(mean_phase(phases) - (37.0 + shift))) < 0.05
    assert abs(wrap_phase(mean_phase(phases) - 37.0)) > 30


# --- Wrapping ----------------------------------------------------------------


def test_wrap_phase_edges():
    np.testing.assert_allclose(
        wrap_phase([180.0, -180.0, 190.0, -190.0, 540.0, 359.0, 0.0]),
        [180.0, 180.0, -170.0, 170.0, 180.0, -1.0, 0.0],
    )


@pytest.mark.parametrize("centre", [0.0, 180.0])
def test_phase_jitter_across_wrap(centre):
    def trajectory(time):
        return centre + 0.3 * np.sin(2 * np.pi * time / 7e-9)

    report = lock_report(synthetic.waves(synthetic.run(phase_deg=trajectory)), FIN, VDD)
    assert report.locked
    assert report.phase_span_deg < 0.7
    assert abs(wrap_phase(report.phase_deg - centre)) < 0.1


def test_crossings_outside_input_dropped():
    inputs = np.array([1.0, 2.0, 3.0])
    outputs = np.array([0.5, 1.25, 2.5, 3.0, 3.5])
    times, phases = phase_series(inputs, outputs)
    np.testing.assert_allclose(times, [1.25, 2.5])
    np.testing.assert_allclose(phases, [90.0, 180.0])


def test_phase_uses_surrounding_input_period():
    # Input periods of unequal length: each crossing is placed in its own
    inputs = np.array([0.0, 1.0, 3.0, 4.0])
    outputs = np.array([0.5, 2.5, 3.5])
    _, phases = phase_series(inputs, outputs)
    np.testing.assert_allclose(phases, [180.0, 270.0, 180.0])


def test_phase_needs_input():
    with pytest.raises(MeasurementError):
        phase_series([1.0], [0.5, 1.5])
    with pytest.raises(MeasurementError):
        mean_phase([])
