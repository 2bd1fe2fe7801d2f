# =============================================================================
# plot.py
# Waveform plot of a few nanoseconds of a run
# =============================================================================

from .errors import WaveformError
from .waveforms import read_waveforms


def plot(path, png, start=None, span=5e-9, columns=("vin", "ring", "clk")):
    """Draw the columns over span seconds from start (default: the last span)."""
    waves = read_waveforms(path)
    present = [name for name in columns if name in waves]
    if not present:
        raise WaveformError(f"{path}: none of {' '.join(columns)} in the header")

    # Matplotlib is imported here so that measurements never need it
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    time = waves.time
    if start is None:
        start = max(time[0], time[-1] - span)
    shown = (time >= start) & (time <= start + span)
    if shown.sum() < 2:
        raise WaveformError(f"{path}: fewer than two samples between {start:g} s and {start + span:g} s")

    figure, axes = pyplot.subplots(len(present), 1, sharex=True, figsize=(8, 2 * len(present)), squeeze=False)
    for axis, name in zip(axes[:, 0], present):
        axis.plot(time[shown] * 1e9, waves[name][shown], linewidth=0.8)
        axis.set_ylabel(f"{name} (V)")
        axis.grid(True, linewidth=0.3)
    axes[-1, 0].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(png, dpi=120)
    pyplot.close(figure)
