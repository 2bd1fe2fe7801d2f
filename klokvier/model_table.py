# =============================================================================
# model_table.py
# f0 table of the trim codes and the model's parameter file
# =============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from .errors import KlokvierError

CODES      = 64
CONSTANTS  = ("ek_hz_per_v", "alpha_deg")
KEYS       = CONSTANTS + tuple(f"f0_hz_{code:02d}" for code in range(CODES))
KEY_WIDTH  = 14


class ModelTableError(KlokvierError):
    """A law, an f0 table or a parameter file is short, garbled or out of range."""


# --- Frequency law -----------------------------------------------------------


@dataclass(frozen=True)
class FrequencyLaw:
    """f0 against tail current, monotone cubic in log I and log f0."""

    currents_a: tuple
    frequencies_hz: tuple

    def __call__(self, currents):
        """f0 at each current; a current outside the measured points raises."""
        currents = _positive(currents, "current")
        low, high = self.currents_a[0], self.currents_a[-1]
        outside = currents[(currents < low) | (currents > high)]
        if outside.size:
            raise ModelTableError(f"current {outside[0]:.6g} A is outside the law's points, {low:.6g} to {high:.6g} A")
        interpolant = PchipInterpolator(np.log(self.currents_a), np.log(self.frequencies_hz))
        return np.exp(interpolant(np.log(currents)))


def frequency_law(currents, frequencies):
    """The law through measured (current, f0) points, in any order."""
    currents = _positive(currents, "current")
    frequencies = _positive(frequencies, "frequency")
    if currents.size != frequencies.size:
        raise ModelTableError(f"{currents.size} currents against {frequencies.size} frequencies")
    if currents.size < 2:
        raise ModelTableError(f"{currents.size} law points, at least 2 needed")

    order = np.argsort(currents)
    currents, frequencies = currents[order], frequencies[order]
    if (np.diff(currents) <= 0).any():
        raise ModelTableError("two law points share one current")
    if (np.diff(frequencies) <= 0).any():
        raise ModelTableError("f0 does not rise with the tail current")
    return FrequencyLaw(tuple(currents), tuple(frequencies))


# --- Steps -------------------------------------------------------------------


def step_extremes(table):
    """Largest and smallest relative step in percent over the 63 transitions of a table."""
    table = _positive(table, "f0")
    if table.size != CODES:
        raise ModelTableError(f"f0 table holds {table.size} codes, {CODES} needed")
    steps = 100 * (table[1:] / table[:-1] - 1)
    return float(steps.max()), float(steps.min())


# --- ngspice vectors ---------------------------------------------------------


def printed_vector(output, name, length=CODES):
    """Values of a vector that ngspice printed as an Index table, page breaks included."""
    values, current = {}, None
    for line in output.splitlines():
        header = re.match(r"^Index\s+(\S+)\s*$", line)
        if header:
            current = header[1]
            continue
        row = re.match(r"^(\d+)\s+(\S+)\s*$", line)
        if current != name or not row:
            continue
        index = int(row[1])
        try:
            value = float(row[2])
        except ValueError:
            raise ModelTableError(f"{name}[{index}] is garbled: {row[2]!r}") from None
        if not math.isfinite(value):
            raise ModelTableError(f"{name}[{index}] is not finite")
        if index in values:
            raise ModelTableError(f"{name}[{index}] is printed twice")
        values[index] = value

    missing = [index for index in range(length) if index not in values]
    if missing:
        raise ModelTableError(f"{name} lacks {len(missing)} of {length} values, first at index {missing[0]}")
    if len(values) != length:
        raise ModelTableError(f"{name} holds {len(values)} values, {length} expected")
    return np.array([values[index] for index in range(length)])


# --- Parameter file ----------------------------------------------------------


def write_parameters(path, table, ek_hz_per_v, alpha_deg, comments=()):
    """Write the 66 keys in their fixed order under the comment lines."""
    table = _positive(table, "f0")
    if table.size != CODES:
        raise ModelTableError(f"f0 table holds {table.size} codes, {CODES} needed")
    values = [float(ek_hz_per_v), float(alpha_deg)] + list(table)
    if not all(math.isfinite(value) for value in values):
        raise ModelTableError("a model parameter is not finite")
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{key:<{KEY_WIDTH}}{value:.8e}" for key, value in zip(KEYS, values)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The keys and values of a parameter file, checked against the fixed format."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelTableError(f"{path}: {error}") from None

    lines = text.splitlines()
    body = 0
    while body < len(lines) and lines[body].startswith("#"):
        body += 1

    values = {}
    for number, line in enumerate(lines[body:], body + 1):
        words = line.split()
        if len(words) != 2:
            raise ModelTableError(f"{path}:{number}: expected a key and a value, found {line!r}")
        key, word = words
        if len(values) == len(KEYS):
            raise ModelTableError(f"{path}:{number}: more than {len(KEYS)} keys")
        if key != KEYS[len(values)]:
            raise ModelTableError(f"{path}:{number}: key {key!r} where {KEYS[len(values)]!r} belongs")
        try:
            values[key] = float(word)
        except ValueError:
            raise ModelTableError(f"{path}:{number}: value {word!r} is not a number") from None
        if not math.isfinite(values[key]):
            raise ModelTableError(f"{path}:{number}: value of {key} is not finite")
        if key.startswith("f0_hz_") and values[key] <= 0:
            raise ModelTableError(f"{path}:{number}: {key} is not positive")

    if len(values) != len(KEYS):
        raise ModelTableError(f"{path}: {len(values)} keys, {len(KEYS)} needed")
    return values


def parameter_table(values):
    """The 64 f0 values of read_parameters' result, by code."""
    return np.array([values[f"f0_hz_{code:02d}"] for code in range(CODES)])


def _positive(values, what):
    try:
        values = np.atleast_1d(np.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise ModelTableError(f"{what} values are not numbers") from None
    if values.ndim != 1:
        raise ModelTableError(f"{what} values must be one-dimensional")
    if not np.isfinite(values).all() or (values <= 0).any():
        raise ModelTableError(f"every {what} must be finite and positive")
    return values
