# =============================================================================
# synthetic.py
# Synthetic locked runs with known phase and frequency
# =============================================================================

import numpy as np

from klokvier import Waveforms

FIN = 3.2e9
VDD = 1.8


def time_grid(duration, step=1e-12, seed=1):
    """Non-uniform steps of 0.5 to 1.5 times step, with one repeated point."""
    rng = np.random.default_rng(seed)
    count = int(1.2 * duration / step) + 10
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.5, 1.5, count) * step)])
    time = time[time <= duration]

    # ngspice repeats a time point at a breakpoint
    middle = time.size // 2
    return np.insert(time, middle, time[middle])


def output_angle(time, fin, ratio, phase_deg):
    """Output phase in radians for a given input-to-output phase trajectory."""
    return (2 * np.pi * fin * time * 4 / ratio - np.radians(phase_deg(time))) / 4


def run(
    fin=FIN,
    duration=60e-9,
    phase_deg=37.0,
    ratio=4.0,
    clk_ratio=None,
    delay=30e-12,
    inverting=False,
    duty_pct=50.0,
    amplitude=0.2,
    vdd=VDD,
    seed=1,
    step=1e-12,
):
    """Columns time, vin, ring, clk of a divider run.

    phase_deg is a constant or a function of time. The ring's stage-0 output
    carries the phase, and clk is the ring delayed by delay, inverted when
    inverting is set.
    """
    trajectory = phase_deg if callable(phase_deg) else (lambda t: np.full_like(t, float(phase_deg)))
    time = time_grid(duration, step, seed)

    vin = amplitude * np.sin(2 * np.pi * fin * time)
    ring = np.tanh(2.5 * np.sin(output_angle(time, fin, ratio, trajectory)))

    if clk_ratio is None:
        clock_angle = output_angle(time - delay, fin, ratio, trajectory)
    else:
        clock_angle = 2 * np.pi * fin / clk_ratio * (time - delay)
    threshold = np.cos(np.pi * duty_pct / 100)
    clk = vdd / 2 * (1 + np.tanh(8 * (np.sin(clock_angle) - threshold)))
    if inverting:
        clk = vdd - clk

    return {"time": time, "vin": vin, "ring": ring, "clk": clk}


def waves(columns, path="synthetic"):
    signals = {name: value for name, value in columns.items() if name != "time"}
    return Waveforms(path=path, time=columns["time"], signals=signals)


def write(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, table, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path
