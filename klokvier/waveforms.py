# =============================================================================
# waveforms.py
# Reader for ngspice wrdata waveform files
# =============================================================================

import io
from dataclasses import dataclass, field

import numpy as np

from .errors import WaveformError


@dataclass(frozen=True)
class Waveforms:
    """Columns of one wrdata file, keyed by vector name."""

    path: str
    time: np.ndarray
    signals: dict = field(default_factory=dict)

    def __getitem__(self, name):
        if name not in self.signals:
            names = " ".join(self.signals)
            raise WaveformError(f"{self.path}: no column '{name}' (header has: time {names})")
        return self.signals[name]

    def __contains__(self, name):
        return name in self.signals


def read_waveforms(path, columns=()):
    """Read a file written with wr_singlescale and wr_vecnames set.

    The first line must name every column and one of them must be time.
    Every name in columns must be present. Rows must be finite floats, as
    many as the header has names, with time never decreasing.
    """
    path = str(path)

    # Text
    try:
        with open(path, encoding="ascii") as stream:
            text = stream.read()
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror or error}") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # Header
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line is not a header of vector names (set wr_vecnames)")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise WaveformError(f"{path}: header repeats {' '.join(duplicates)} (set wr_singlescale)")
    if "time" not in names:
        raise WaveformError(f"{path}: header has no time column")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path}: header lacks column {' '.join(missing)} (header has: {' '.join(names)})")

    # Rows
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")
    try:
        rows = np.loadtxt(io.StringIO("\n".join(lines[1:])), dtype=float, ndmin=2)
    except ValueError as error:
        message = " ".join(str(error).split())
        raise WaveformError(f"{path}: garbled data ({message})") from None
    if rows.shape[1] != len(names):
        raise WaveformError(f"{path}: rows have {rows.shape[1]} fields but the header names {len(names)}")

    bad = ~np.isfinite(rows)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(f"{path}: non-finite value in column {names[column]} at data row {row + 1}")

    # Time axis
    time = rows[:, names.index("time")]
    steps = np.diff(time)
    if (steps < 0).any():
        row = int(np.argmax(steps < 0)) + 2
        raise WaveformError(f"{path}: time decreases at data row {row}")
    if time[-1] <= time[0]:
        raise WaveformError(f"{path}: time does not advance")

    signals = {name: rows[:, index] for index, name in enumerate(names) if name != "time"}
    return Waveforms(path=path, time=time, signals=signals)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
