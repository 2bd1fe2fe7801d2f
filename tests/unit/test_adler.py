# =============================================================================
# test_adler.py
# Adler fits from points of known centre, width and alpha
# =============================================================================

import itertools

import numpy as np
import pytest

from klokvier import FitError, centre_shift_pct, fit_three_point, fit_two_point, width_ratio

F0 = 800e6


def points(centre, amplitude, alpha_deg, positions):
    """(f_in, phase) pairs at f_in/4 - centre = positions * amplitude."""
    positions = np.asarray(positions, dtype=float)
    phases = alpha_deg + np.degrees(np.arcsin(positions))
    return [(4 * (centre + amplitude * x), phase) for x, phase in zip(positions, phases)]


def relative(value, reference):
    return abs(value / reference - 1)


# --- Two-point fit -----------------------------------------------------------


@pytest.mark.parametrize("alpha", [20.0, 150.0, -100.0, -5.0])
def test_two_point_recovers_width_and_alpha(alpha):
    amplitude = 0.055 * F0
    fit = fit_two_point(F0, points(F0, amplitude, alpha, [-0.6, 0.7]))

    assert fit.centre_hz == F0
    assert relative(fit.amplitude_hz, amplitude) < 1e-9
    assert fit.alpha_deg == pytest.approx(alpha, abs=1e-6)
    assert fit.halfwidth_pct == pytest.approx(5.5, abs=1e-6)
    assert fit.edge_low_hz == pytest.approx(4 * (F0 - amplitude), rel=1e-9)
    assert fit.edge_high_hz == pytest.approx(4 * (F0 + amplitude), rel=1e-9)


def test_two_point_order_does_not_matter():
    data = points(F0, 40e6, 30.0, [-0.9, 0.4])
    forward = fit_two_point(F0, data)
    backward = fit_two_point(F0, data[::-1])
    assert forward.amplitude_hz == pytest.approx(backward.amplitude_hz, rel=1e-12)
    assert forward.alpha_deg == pytest.approx(backward.alpha_deg, abs=1e-9)
    assert forward.edge_low_hz < forward.edge_high_hz


def test_two_point_with_shifted_centre_is_biased():
    # Holding the centre at f0 when the true centre moved 1.5% misplaces the edges
    centre = 1.015 * F0
    amplitude = 0.055 * centre
    fit = fit_two_point(F0, points(centre, amplitude, 10.0, [-0.6, 0.6]))
    assert relative(fit.edge_low_hz, 4 * (centre - amplitude)) > 0.01


# --- Three-point fit ---------------------------------------------------------


@pytest.mark.parametrize("alpha", [20.0, 150.0, -100.0])
@pytest.mark.parametrize("centre", [0.99 * F0, 1.013 * F0])
def test_three_point_recovers_centre(alpha, centre):
    amplitude = 0.055 * centre
    fit = fit_three_point(points(centre, amplitude, alpha, [-0.85, 0.0, 0.85]))

    assert fit.centre_fitted
    assert relative(fit.centre_hz, centre) < 1e-9
    assert relative(fit.amplitude_hz, amplitude) < 1e-9
    assert fit.alpha_deg == pytest.approx(alpha, abs=1e-6)
    assert fit.halfwidth_pct == pytest.approx(5.5, abs=1e-6)
    assert fit.edge_low_hz == pytest.approx(4 * (centre - amplitude), rel=1e-9)
    assert fit.edge_high_hz == pytest.approx(4 * (centre + amplitude), rel=1e-9)


def test_three_point_least_squares():
    data = points(F0, 30e6, 45.0, [-0.8, -0.3, 0.2, 0.75])
    fit = fit_three_point(data)
    assert relative(fit.centre_hz, F0) < 1e-9
    assert relative(fit.amplitude_hz, 30e6) < 1e-9
    assert fit.points == 4


def test_planted_phase_errors():
    centre = F0
    amplitude = 0.055 * centre
    exact = points(centre, amplitude, 25.0, [-0.85, 0.0, 0.85])

    worst = 0.0
    for signs in itertools.product([-1, 0, 1], repeat=3):
        planted = [(fin, phase + 0.5 * sign) for (fin, phase), sign in zip(exact, signs)]
        fit = fit_three_point(planted)
        worst = max(worst, 100 * relative(fit.centre_hz, centre))
    assert worst < 0.15
    assert worst > 0.01


# --- Amplitude comparison ----------------------------------------------------


def test_centre_shift_and_width_ratio():
    high = fit_three_point(points(F0, 0.055 * F0, 25.0, [-0.85, 0.0, 0.85]))
    low = fit_three_point(points(1.007 * F0, 0.5 * 0.055 * F0, 31.0, [-0.85, 0.0, 0.85]))

    assert centre_shift_pct(low, high) == pytest.approx(0.7, abs=1e-6)
    assert width_ratio(low, high) == pytest.approx(0.5, abs=1e-9)

    # Swapped arguments give the inverse figures
    assert centre_shift_pct(high, low) == pytest.approx(100 * (1 / 1.007 - 1), abs=1e-6)
    assert width_ratio(high, low) == pytest.approx(2.0, abs=1e-9)


def test_centre_shift_negative():
    high = fit_three_point(points(F0, 44e6, 25.0, [-0.85, 0.0, 0.85]))
    low = fit_three_point(points(0.993 * F0, 22e6, 25.0, [-0.85, 0.0, 0.85]))
    assert centre_shift_pct(low, high) == pytest.approx(-0.7, abs=1e-6)


# --- Ill-conditioned input ---------------------------------------------------


def test_equal_phases_rejected():
    with pytest.raises(FitError):
        fit_two_point(F0, [(3.1e9, 20.0), (3.3e9, 20.0)])
    with pytest.raises(FitError):
        fit_two_point(F0, [(3.1e9, 20.0), (3.3e9, 200.0)])
    with pytest.raises(FitError):
        fit_three_point([(3.1e9, 20.0), (3.2e9, 40.0), (3.3e9, 40.0)])
    with pytest.raises(FitError):
        fit_three_point([(3.1e9, 20.0), (3.2e9, 20.01), (3.3e9, 20.02)])


def test_too_few_points_rejected():
    with pytest.raises(FitError):
        fit_two_point(F0, [(3.1e9, 20.0)])
    with pytest.raises(FitError):
        fit_three_point([(3.1e9, 20.0), (3.3e9, 80.0)])
    with pytest.raises(FitError):
        fit_three_point([])


@pytest.mark.parametrize(
    "data",
    [
        [(3.1e9, np.nan), (3.2e9, 10.0), (3.3e9, 50.0)],
        [(np.inf, 0.0), (3.2e9, 10.0), (3.3e9, 50.0)],
        [(-3.1e9, 0.0), (3.2e9, 10.0), (3.3e9, 50.0)],
        [(3.1e9,), (3.2e9,), (3.3e9,)],
        "3.1e9",
    ],
)
def test_malformed_points_rejected(data):
    with pytest.raises(FitError):
        fit_three_point(data)


@pytest.mark.parametrize("f0", [0.0, -800e6, np.nan])
def test_bad_f0_rejected(f0):
    with pytest.raises(FitError):
        fit_two_point(f0, [(3.1e9, 0.0), (3.3e9, 60.0)])
