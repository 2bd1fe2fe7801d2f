# =============================================================================
# temperature.py
# Temperature that an ngspice run actually used
# =============================================================================

import math
import re

from .errors import KlokvierError

TOLERANCE_K = 0.01


class TemperatureError(KlokvierError):
    """A run's read-back temperature is missing, garbled or not the one asked for."""


def read_temperature(output, name="temp_c"):
    """The value that ngspice printed for the measure name, in C.

    ngspice prints a failed measure as "name = failed" or leaves it out, and
    both are errors here rather than a stale or default temperature.
    """
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", output)
    if not found:
        raise TemperatureError(f"ngspice printed no {name}")
    if len(found) > 1 and len(set(found)) > 1:
        raise TemperatureError(f"ngspice printed {name} {len(found)} times with different values: {' '.join(found)}")
    try:
        value = float(found[-1])
    except ValueError:
        raise TemperatureError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise TemperatureError(f"{name} = {found[-1]} is not finite")
    return value


def checked_temperature(output, asked_c, name="temp_c", tolerance_k=TOLERANCE_K):
    """The read-back temperature of a run, which must be asked_c within tolerance_k."""
    used = read_temperature(output, name)
    if abs(used - asked_c) > tolerance_k:
        raise TemperatureError(f"the run used {used:g} C, not the {asked_c:g} C asked for")
    return used
