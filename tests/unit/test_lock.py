# =============================================================================
# test_lock.py
# Lock criterion, duty cycle and free-running frequency
# =============================================================================

import numpy as np
import pytest

import synthetic
from klokvier import (
    MeasurementError,
    crossings_at,
    duty_cycle,
    free_running_frequency,
    lock_report,
    mean_frequency,
)
from synthetic import FIN, VDD

WINDOW = 32 / (FIN / 4)


def report(**options):
    return lock_report(synthetic.waves(synthetic.run(**options)), FIN, VDD)


def drift(total_deg):
    """Phase that moves by total_deg over every 32 output cycles."""
    return lambda time: 37.0 + total_deg * time / WINDOW


def slip(sign, centre=40e-9, width=2e-9):
    """One input cycle slipped near centre, inside the last 32 output cycles."""
    return lambda time: 37.0 + sign * 180.0 * (1 + np.tanh((time - centre) / width))


# --- Locked ------------------------------------------------------------------


def test_locked_run():
    result = report()
    assert result.locked
    assert result.faults == ()
    assert result.cycles == 32
    assert result.fout_hz == pytest.approx(FIN / 4, rel=1e-6)
    assert result.clk_hz == pytest.approx(FIN / 4, rel=1e-6)
    assert result.input_hz == pytest.approx(FIN, rel=1e-6)
    assert result.phase_span_deg < 0.05
    assert result.duty_pct == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("fin", [3.1e9, 3.3e9])
def test_locked_at_band_rows(fin):
    columns = synthetic.run(fin=fin, phase_deg=-60.0)
    result = lock_report(synthetic.waves(columns), fin, VDD)
    assert result.locked
    assert result.fout_hz == pytest.approx(fin / 4, rel=1e-6)
    assert result.phase_deg == pytest.approx(-60.0, abs=0.05)


# --- Not locked --------------------------------------------------------------


@pytest.mark.parametrize("sign", [1, -1])
def test_slip_in_window(sign):
    result = report(phase_deg=slip(sign))
    assert not result.locked
    assert result.phase_span_deg == pytest.approx(360.0, abs=5.0)
    assert any("phase moves" in fault for fault in result.faults)


@pytest.mark.parametrize("ratio", [3.9, 4.1])
def test_other_division_ratio(ratio):
    result = report(ratio=ratio)
    assert not result.locked
    assert result.fout_hz == pytest.approx(FIN / ratio, rel=1e-6)
    assert any("off f_in/4" in fault for fault in result.faults)


@pytest.mark.parametrize("total", [12.0, -12.0])
def test_phase_drift_beyond_limit(total):
    result = report(phase_deg=drift(total))
    assert not result.locked
    assert result.phase_span_deg == pytest.approx(abs(total), abs=0.1)
    # The frequency alone passes, so only the phase catches this run
    assert abs(result.fout_hz / (FIN / 4) - 1) < 5e-4
    assert len(result.faults) == 1 and "phase moves" in result.faults[0]


@pytest.mark.parametrize("total", [8.0, -8.0])
def test_phase_drift_within_limit(total):
    result = report(phase_deg=drift(total))
    assert result.locked
    assert result.phase_span_deg == pytest.approx(abs(total), abs=0.1)


def test_clk_dividing_by_two():
    result = report(clk_ratio=2.0)
    assert not result.locked
    assert result.fout_hz == pytest.approx(FIN / 4, rel=1e-6)
    assert result.clk_hz == pytest.approx(FIN / 2, rel=1e-6)
    assert result.phase_deg == pytest.approx(37.0, abs=0.05)
    assert any("clk" in fault for fault in result.faults)


@pytest.mark.parametrize("ratio", [8.0, 4.0 * (1 + 6e-4), 4.0 * (1 - 6e-4)])
def test_clk_off_by_more_than_tolerance(ratio):
    result = report(clk_ratio=ratio)
    assert not result.locked
    assert len(result.faults) == 1 and "clk" in result.faults[0]


def test_clk_stopped():
    columns = synthetic.run()
    columns["clk"] = np.zeros_like(columns["time"])
    result = lock_report(synthetic.waves(columns), FIN, VDD)
    assert not result.locked
    assert result.clk_hz is None and result.duty_pct is None


def test_ring_stops_early():
    columns = synthetic.run()
    stopped = columns["time"] > 20e-9
    columns["ring"][stopped] = 1e-7 * np.sin(2 * np.pi * 5e10 * columns["time"][stopped])
    result = lock_report(synthetic.waves(columns), FIN, VDD)
    assert not result.locked
    assert result.cycles < 32
    assert any("cycles" in fault for fault in result.faults)


def test_ring_never_starts():
    columns = synthetic.run()
    columns["ring"] = 1e-7 * np.sin(2 * np.pi * 5e10 * columns["time"])
    with pytest.raises(MeasurementError):
        lock_report(synthetic.waves(columns), FIN, VDD)


def test_input_missing():
    columns = synthetic.run()
    columns["vin"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        lock_report(synthetic.waves(columns), FIN, VDD)


def test_wrong_input_frequency_is_an_error():
    with pytest.raises(MeasurementError):
        lock_report(synthetic.waves(synthetic.run()), 3.1e9, VDD)


def test_window_is_the_end_of_the_run():
    # Unlocked for the first half, locked over the last 32 cycles
    def settling(time):
        return 37.0 + 500.0 * np.exp(-time / 3e-9)

    assert report(duration=80e-9, phase_deg=settling).locked


def test_unlock_at_the_end_is_caught():
    # Locked for the first half, drifting away over the last cycles
    def leaving(time):
        return 37.0 + 40.0 * np.clip(time - 60e-9, 0, None) / 20e-9

    result = report(duration=80e-9, phase_deg=leaving)
    assert not result.locked
    assert result.phase_span_deg > 10.0


# --- Duty cycle --------------------------------------------------------------


@pytest.mark.parametrize("duty", [40.0, 60.0, 50.0])
def test_duty(duty):
    columns = synthetic.run(duty_pct=duty)
    time, clk = columns["time"], columns["clk"]
    rising = crossings_at(time, clk, VDD / 2, "rising")
    falling = crossings_at(time, clk, VDD / 2, "falling")
    assert duty_cycle(rising, falling) == pytest.approx(duty, abs=0.05)
    assert report(duty_pct=duty).duty_pct == pytest.approx(duty, abs=0.05)


def test_duty_needs_whole_period():
    with pytest.raises(MeasurementError):
        duty_cycle([1.0], [1.5])


# --- Free-running frequency --------------------------------------------------


def startup_clock(frequency, duration=15e-9, seed=2):
    """A clock that starts slower and settles to frequency after 3 ns."""
    time = synthetic.time_grid(duration, seed=seed)
    slow = 0.7 * frequency
    angle = np.where(
        time < 3e-9,
        2 * np.pi * slow * time,
        2 * np.pi * (slow * 3e-9 + frequency * (time - 3e-9)),
    )
    return time, VDD / 2 * (1 + np.tanh(8 * np.sin(angle - 0.3)))


@pytest.mark.parametrize("frequency", [650e6, 812.5e6, 1.05e9])
def test_free_running_after_startup(frequency):
    time, clk = startup_clock(frequency)
    assert free_running_frequency(time, clk, VDD / 2) == pytest.approx(frequency, rel=1e-6)
    assert free_running_frequency(time, clk, VDD / 2, count=6) == pytest.approx(frequency, rel=1e-6)


def test_free_running_includes_startup_when_asked():
    time, clk = startup_clock(800e6)
    whole = free_running_frequency(time, clk, VDD / 2, after=0.0)
    assert whole < 0.99 * 800e6


def test_free_running_too_few_crossings():
    time, clk = startup_clock(800e6)
    with pytest.raises(MeasurementError):
        free_running_frequency(time, clk, VDD / 2, count=50)
    with pytest.raises(MeasurementError):
        free_running_frequency(time, np.zeros_like(time), VDD / 2)


def test_mean_frequency():
    assert mean_frequency([0.0, 1.25e-9, 2.5e-9]) == pytest.approx(800e6)
    with pytest.raises(MeasurementError):
        mean_frequency([1e-9])
